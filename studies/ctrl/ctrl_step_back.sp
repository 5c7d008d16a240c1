ctrl_step_back: vga_ctrl powering up at vctrl_hi, V_ctrl stepped down to step 8 and back
.include corner.inc
.include sizes.inc
.include ports.inc
.include ../../cells/vga_ctrl.spice
.param vctrl_step8 = {vctrl_lo + (vctrl_n - 2) * (vctrl_hi - vctrl_lo) / (vctrl_n - 1)}

Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias vdd ibias {ctrl_ibias}
Vctrl vctrl 0 pwl(0 {vctrl_hi} 20u {vctrl_hi} 20.1u {vctrl_step8} 40u {vctrl_step8} 40.1u {vctrl_hi})
Xctrl vdd 0 vctrl ibias iexp1 iexp2 vga_ctrl
Vport1 iexp1 0 {port1_v_top}
Vport2 iexp2 0 {port2_v_top}

.control
set num_threads=1
tran 10n 60u 0 20n
let iexp1_ua = i(vport1) * 1e6
meas tran m_at_19us find iexp1_ua at=19u
meas tran m_at_39us find iexp1_ua at=39u
meas tran m_at_59us find iexp1_ua at=59u
meas tran m_most_down max iexp1_ua from=20u to=40u
meas tran m_least_down min iexp1_ua from=20u to=40u
meas tran m_most_up max iexp1_ua from=40u to=60u
meas tran m_least_up min iexp1_ua from=40u to=60u
* overshoot_us is the time above 1.05 of the final value, zero for a current that never gets there
let level = 1.05 * m_at_59us
let m_over_from = 0
let m_over_to = 0
meas tran m_over_from when iexp1_ua=$&level rise=1 from=40u
meas tran m_over_to when iexp1_ua=$&level fall=1 from=40u
let over_us = (m_over_to - m_over_from) * 1e6
echo "iexp1_19us_ua = $&m_at_19us"
echo "iexp1_39us_ua = $&m_at_39us"
echo "iexp1_59us_ua = $&m_at_59us"
echo "iexp1_max_20_40us_ua = $&m_most_down"
echo "iexp1_min_20_40us_ua = $&m_least_down"
echo "iexp1_max_40_60us_ua = $&m_most_up"
echo "iexp1_min_40_60us_ua = $&m_least_up"
echo "overshoot_us = $&over_us"
.endc
.end
