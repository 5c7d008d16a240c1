import re, sys
import numpy as np
rows = [dict(re.findall(r"(\w+) = (\S+)", l)) for l in open(sys.argv[1])]
gm = np.array([float(r["gm_net_ms"]) for r in rows])
x = np.array([float(r["x"]) for r in rows])
vc = np.linspace(0.2, 0.8, 9)
g = 20 * np.log10(gm)
p = np.polyfit(vc, g, 1)
res = g - np.polyval(p, vc)
sq = 20 * np.log10(np.sqrt(1 + x) - np.sqrt(1 - x))
print("quad gm dB re top :", " ".join(f"{v:.2f}" for v in g - g[-1]))
print("square law re top :", " ".join(f"{v:.2f}" for v in sq - sq[-1]))
print("residuals dB      :", " ".join(f"{v:+.2f}" for v in res))
print(f"gm_span_db = {g[-1]-g[0]:.3f}")
print(f"lin_db_err_quad_db = {np.max(abs(res)):.3f}")
