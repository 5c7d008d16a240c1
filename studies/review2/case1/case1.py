import numpy as np

# bottom-step gain at d = 0, 1 % and 2 %, design review finding 9, ss_lv_cold
G0, G1, G2 = -6.89, -6.21, -5.58

# tails I_1 = I_B1 + I_EXP and I_2 = I_B2 - I_EXP, x = I_EXP / I_B, d = (I_B1 - I_B2) / I_B
# n = (I_1 - I_2) / I_B = 2 x + d
# The square law stands in for the quad, but the sign of its gain is the sign of n under any law.
sq = lambda n: np.sqrt(1 + n / 2) - np.sqrt(1 - n / 2)

# net difference at d = 0
# Read n0 from finding 9 by taking the gain as linear in n, which holds for small n.
n_from1 = 0.01 / (10 ** ((G1 - G0) / 20) - 1)
n_from2 = 0.02 / (10 ** ((G2 - G0) / 20) - 1)
print(f"net_at_d0_from_1pct_pct = {n_from1*100:.2f}")
print(f"net_at_d0_from_2pct_pct = {n_from2*100:.2f}")
n0 = 0.5 * (n_from1 + n_from2)
g = lambda n: G0 + 20 * np.log10(abs(sq(n)) / sq(n0))
print(f"check_square_law_d2pct_db = {g(n0 + 0.02):.2f}")

# control span from 85 C to 0 C
# The V_ctrl attenuation is held fixed, so an exponential control's span scales with 1 / T.
span85 = 24.0
span0 = span85 * (273.15 + 85) / (273.15 + 0)
print(f"ctrl_span_0c_exp_db = {span0:.2f}")
s = lambda u: 1 / (1 + np.exp(-u))
u_lo, u_hi = -2.750, 2.996                       # c1 and c4 met exactly at 85 C (case 3)
k = (273.15 + 85) / 273.15
print(f"ctrl_span_0c_pair_db = {20*np.log10(s(k*u_hi)/s(k*u_lo)):.2f}")
x_lo85, x_lo0 = s(u_lo), s(k * u_lo)
print(f"x_lo_85c_pct = {x_lo85*100:.2f}")
print(f"x_lo_0c_pct = {x_lo0*100:.2f}")

# bottom gain at 0 C and row 1
n_cold = n0 * 10 ** (-(span0 - span85) / 20)    # top anchored, 7.5 dB more span at the bottom
print(f"net_bottom_0c_pct = {n_cold*100:.2f}")
print(f"gain_bottom_0c_db = {g(n_cold):.2f}")
d_row1 = n0 * 10 ** ((-6 - G0) / 20) - n_cold  # d that brings the bottom gain up to -6 dB
print(f"tail_match_allowed_by_row1_pct = {d_row1*100:.2f}")
n_bad = n_cold - d_row1
print(f"net_bottom_0c_at_minus_d_pct = {n_bad*100:.2f}")
print(f"gain_bottom_0c_at_minus_d_db = {g(n_bad):.2f}   (sign {np.sign(sq(n_bad)):+.0f})")

# nine steps at 0 C, d = -d_row1
vc = np.linspace(0.2, 0.8, 9)
x0 = s(k * np.linspace(u_lo, u_hi, 9))
gs = sq(2 * x0 - d_row1)
print("steps_0c vctrl_v:", " ".join(f"{v:.3f}" for v in vc))
print("steps_0c x_pct  :", " ".join(f"{v*100:.2f}" for v in x0))
print("steps_0c sign of gain:", " ".join(f"{np.sign(v):+.0f}" for v in gs))
print("steps_0c |gain| re top, dB:", " ".join(f"{20*np.log10(abs(v)/gs[-1]):.1f}" for v in gs))
# The gain keeps its sign at every step if and only if d > -2 x(vctrl_lo).
print(f"inversion_threshold_0c_pct = {-2*x_lo0*100:.2f}")
print(f"inversion_threshold_85c_pct = {-2*x_lo85*100:.2f}")
np.savetxt("x_steps_0c.dat", x0, fmt="%.6g")
print(f"d_case_pct = {-d_row1*100:.2f}")
