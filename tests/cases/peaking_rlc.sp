peaking: a series R-L-C low-pass of known Q through ac.sp's measurement lines
* f0 = 100 MHz and Z0 = 1 kohm, so Q = Z0 / R: 1 at the first step, 0.5 at the second, which does not peak
.param f0 = 100meg
.param z0 = 1k
.param w0 = {2 * 3.141592653589793 * f0}
Vip vin 0 dc 0 ac 1
R1 vin mid {z0}
L1 mid voutp {z0 / w0}
C1 voutp 0 {1 / (w0 * z0)}
Vin voutn 0 0

.control
set num_threads=1
set k = 1
foreach r 1k 2k
  alter r1 = $r
  let vc = 0.2 + ($k - 1) * 0.6
  set vc = "$&vc"
* ac measurements
  let next = $k + 1
  set k = "$&next"
end
echo "chip first 0"
echo "chip last 0"
.endc
.end
