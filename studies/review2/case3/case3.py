import sys
import numpy as np
from scipy.optimize import brentq


SPAN_DB = 24.0      # c1
OVER = 0.05         # c4
VLO, VHI, N = 0.2, 0.8, 9
VT85 = 1.380649e-23 * (273.15 + 85) / 1.602176634e-19


# row 7 error
def lin_err_db(g_db, vc):
    p = np.polyfit(vc, g_db, 1)
    r = g_db - np.polyval(p, vc)
    return np.max(np.abs(r)), r


# square-law core gain, x = I_EXP / I_B
def gain(x):
    return np.sqrt(1 + x) - np.sqrt(1 - x)


vc = np.linspace(VLO, VHI, N)

# part A, the case as written
# I_EXP = I_T s(u) with u = v / VT linear in V_ctrl and I_T = I_B, and c4 is read against I_T.
s = lambda u: 1 / (1 + np.exp(-u))
u_hi = np.log(1 / OVER)                         # 1 + exp(-u) = 1.05
u_lo = -np.log((1 + np.exp(-u_hi)) * 10 ** (SPAN_DB / 20) - 1)
u = np.linspace(u_lo, u_hi, N)
g_db = 20 * np.log10(gain(s(u)))
e, r = lin_err_db(g_db, vc)
print(f"A: u_hi = {u_hi:.3f} VT, u_lo = {u_lo:.3f} VT, drive span = {(u_hi-u_lo):.3f} VT = {(u_hi-u_lo)*VT85*1e3:.1f} mV at 85 C")
print("A: relative gain dB =", " ".join(f"{v:.1f}" for v in g_db - g_db[-1]))
print("A: residuals dB     =", " ".join(f"{v:+.2f}" for v in r))
print(f"lin_db_err_case_db = {e:.3f}")
print(f"ctrl_span_case_db = {20*np.log10(s(u_hi)/s(u_lo)):.3f}")
print(f"gain_span_case_db = {g_db[-1]-g_db[0]:.3f}")

# part B, c4 at V_ctrl = VDD and I_T below I_B
def solve(vdd, shape=s, umax=40.0):
    """u_lo, u_hi with c1 = 24 dB and c4 = 5 % exactly, v linear in V_ctrl, c4 read at V_ctrl = vdd."""
    def c4(uh):
        ul = brentq(lambda ul: shape(uh) / shape(ul) - 10 ** (SPAN_DB / 20), -umax, uh)
        k = (uh - ul) / (VHI - VLO)
        return shape(min(uh + k * (vdd - VHI), umax)) / shape(uh) - 1 - OVER, ul
    uh = brentq(lambda uh: c4(uh)[0], 0.5, 10)
    return c4(uh)[1], uh

for vdd in (1.08, 1.32):
    ul, uh = solve(vdd)
    for frac in (1.0, 0.8, 0.5):
        gd = 20 * np.log10(gain(frac * s(np.linspace(ul, uh, N))))
        e, _ = lin_err_db(gd, vc)
        tag = f"vdd{str(vdd).replace('.', 'p')}_it{int(frac*100)}"
        print(f"B {tag}: u_lo = {ul:.3f} VT, u_hi = {uh:.3f} VT, gain span {gd[-1]-gd[0]:.2f} dB")
        print(f"lin_db_err_{tag}_db = {e:.3f}")

# wider drive than c1 and c4 demand
best = (9e9, None)
for ul in np.linspace(-12, u_lo, 80):
    for uh in np.linspace(u_hi, 12, 80):
        gd = 20 * np.log10(gain(s(np.linspace(ul, uh, N))))
        e, _ = lin_err_db(gd, vc)
        if e < best[0]:
            best = (e, (ul, uh))
print(f"B: least error with u_lo <= {u_lo:.2f} VT and u_hi >= {u_hi:.2f} VT: at u_lo = {best[1][0]:.2f}, u_hi = {best[1][1]:.2f}")
print(f"lin_db_err_best_widened_db = {best[0]:.3f}")

# part C, simulated npn13G2 pair at 85 C (hbt_pair.sp)
d = np.loadtxt(sys.argv[1] if len(sys.argv) > 1 else "hbt_pair_85c.dat")
# wrdata repeats the sweep before every vector, so ic2 is in column 3.
vd, ic1, ic2 = d[:, 0], d[:, 1], d[:, 3]
share = ic1 / (ic1 + ic2)
ideal = s(vd / VT85)
print(f"C: share at vd = 0: {share[np.argmin(abs(vd))]:.4f}; greatest |share - logistic(vd/VT)| over +-400 mV = {np.max(abs(share-ideal))*100:.3f} % of I_T")
u_sim = vd / VT85
shape_sim = lambda uu: np.interp(uu, u_sim, share)
i0 = np.argmin(abs(share - 1 / 21)), np.argmin(abs(share - 20 / 21))
print(f"C: vd at share 1/21 and 20/21: {vd[i0[0]]*1e3:.1f} mV, {vd[i0[1]]*1e3:.1f} mV (ideal +-{VT85*np.log(20)*1e3:.1f} mV)")
for vdd in (1.08, 1.32):
    ul, uh = solve(vdd, shape_sim, umax=u_sim[-1])
    gd = 20 * np.log10(gain(shape_sim(np.linspace(ul, uh, N))))
    e, r = lin_err_db(gd, vc)
    tag = f"vdd{str(vdd).replace('.', 'p')}"
    print(f"C {tag}: vd_lo = {ul*VT85*1e3:.1f} mV, vd_hi = {uh*VT85*1e3:.1f} mV, drive span {(uh-ul)*VT85*1e3:.1f} mV")
    print(f"C {tag}: residuals dB =", " ".join(f"{v:+.2f}" for v in r))
    print(f"lin_db_err_hbt_{tag}_db = {e:.3f}")
    np.savetxt(f"steps_{tag}.dat", np.c_[vc, shape_sim(np.linspace(ul, uh, N))], fmt="%.6g",
               header="vctrl_v  iexp_over_it")

# part D, exponential with a separate clamp
# I_EXP spans 24 dB over the steps without saturating, and x_hi is I_EXP / I_B at vctrl_hi.
for x_hi in (0.95, 0.8, 0.5):
    x = x_hi * 10 ** (-SPAN_DB / 20 * (VHI - vc) / (VHI - VLO))
    gd = 20 * np.log10(gain(x))
    e, r = lin_err_db(gd, vc)
    tag = f"xhi{int(x_hi*100)}"
    print(f"D {tag}: gain span {gd[-1]-gd[0]:.2f} dB, residuals dB =", " ".join(f"{v:+.2f}" for v in r))
    print(f"lin_db_err_exp_{tag}_db = {e:.3f}")
