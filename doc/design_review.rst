Design review: second reading of the plan
==========================================

Cases from a second reading of the plan (Katis: architecture) and the specification, each checked
by the shortest calculation or ngspice run that answers it. vga_core and vga_ctrl are not built
yet, so the runs use the input quad ``vga_quad`` with ideal tails, or an npn13G2 pair alone, as
stand-ins. Runs: ngspice-45, IHP SG13G2 models, one thread, no mismatch unless stated. Only the
cases that held for the plan are entered here; each sets a rule for the part not yet built.
The decks and scripts of every run named below are in ``studies/review2``; ``make study-review2``
reruns them all into ``build/studies/review2`` (last run 2026-12-22, figures below from it).
They are studies: they gate nothing.

Case 1: the gain can invert inside the control range while rows 1 and 6 pass
----------------------------------------------------------------------------

Tail 1 carries I_B1 + I_EXP and tail 2 carries I_B2 - I_EXP. The quad's net transconductance
follows the net tail difference n = 2 I_EXP + (I_B1 - I_B2) and takes its sign. The bottom gain
is small because n is small, so a tail mismatch of the wrong sign turns the gain over. Gain in dB
drops the sign: ``ac.gain_min_db`` and ``ac.rows123_pass`` cannot see it.

Runs: calculation *case1* (square law, anchored on Design review of the Katis plan, finding 9);
ngspice run *quad_sign*: ``vga_quad``, ss, 0 C, ideal tails with I_B = 650 uA, drains and
inputs at 0.7 V, I_EXP at the nine steps at 0 C of an ideal logistic pair that meets c1 and c4
at 85 C with a fixed V_ctrl attenuation, signed net transconductance at 1 MHz.

============================================================  ======================  =================
figure                                                        value                   run
============================================================  ======================  =================
net tail difference, bottom step, equal tails, ss_lv_cold     12.3 % of I_B           case1
span of a fixed-attenuation control, 24 dB at 85 C, at 0 C    31.4 dB                 case1
I_EXP at vctrl_lo, at 85 C / at 0 C                           6.0 / 2.6 % I_B         case1
bottom gain at 0 C, equal tails                               -14.4 dB                case1
I_B1 - I_B2 that row 1 alone allows at 0 C                    +8.4 % of I_B           case1
bottom gain at 0 C with I_B1 - I_B2 = -8.4 % of I_B           -18.6 dB, inverted      case1
net gm, I_B1 - I_B2 = -8.4 %, step 1 (0.2 V)                  -88.9 uS (180 deg)      quad_sign
net gm, same sample, step 2 (0.275 V)                         +131.5 uS               quad_sign
net gm, equal tails, step 1 / step 9                          150.7 / 6625 uS         quad_sign
least I_B1 - I_B2 that keeps one polarity, 0 C / 85 C         -5.3 / -12.0 % I_B      case1
============================================================  ======================  =================

In the inverted sample the magnitude still rises from step 1 to step 2 (88.9 to 131.5 uS), so a
monotonic check on gain in dB passes it too; only the sign shows it.

Rule for vga_core and its benches: the ``ac`` bench reads the signed gain at 1 MHz (the real part
of the differential output over the differential input) at every step, and a project row over the
40 samples at ss_lv_cold and ss_lv_hot holds it positive and rising at every step.
``tail_match`` is one-sided: row 1's margin bounds I_B1 - I_B2 from above, and
I_B1 - I_B2 + I_EXP1 + I_EXP2 > 0 at vctrl_lo, at every corner, bounds it from below; the cold
corners, where I_EXP at vctrl_lo is least, set that bound. The ``mc`` bench prints I_EXP at
vctrl_lo per sample beside I_B1 - I_B2.

The same run shows the other side of the bound: with I_B1 - I_B2 = +8.4 % of I_B at the top step
(I_EXP = 98 % of I_B at 0 C) tail 2 would have to carry a negative current, and its ideal source
drove the tail node to 4.56 V (quad_sign). The top of I_EXP must leave tail 2 a current above
zero for the worst tail mismatch; vga_ctrl's anchor fraction is set with ``tail_match``.

Case 3: a pair that clamps by saturating cannot also give row 7's dB-linear gain
--------------------------------------------------------------------------------

With I_EXP = I_T / (1 + exp(-v / V_T)) and v linear in V_ctrl, c4 (5 %) needs v >= 3.0 V_T at
vctrl_hi and c1 (24 dB) then needs v <= -2.75 V_T at vctrl_lo. Over that stretch the logistic
in dB bends from slope one to flat, and the quad's gain follows it: the nine steps lie on an arch,
not a line.

Runs: calculation *case3* (ideal logistic and square-law quad); ngspice run *hbt_pair*: npn13G2
pair (hbt_typ), 85 C, ideal 65 uA tail, collectors at 0.9 V, differential drive swept -400 to
+400 mV; ngspice run *quad_gain*: ``vga_quad``, tt, 85 C, ideal tails I_B +- I_EXP with
I_B = 650 uA and I_EXP from the *hbt_pair* steps, net transconductance at 1 MHz.

============================================================  ======================  =================
figure                                                        value                   run
============================================================  ======================  =================
drive across the steps for c1 and c4, ideal logistic, 85 C    177.3 mV                case3
npn13G2 share against the logistic, over +-400 mV             within 1.33 % of I_T    hbt_pair
drive for 5 % and 95 % of the tail, 85 C                      +-98.0 mV               hbt_pair
drive across the steps for c1 and c4 (c4 at 1.32 V), 85 C     186.7 mV                hbt_pair
row 7 error, ideal logistic, I_T = I_B                        3.57 dB                 case3
row 7 error, ideal logistic, I_T = 0.5 I_B                    3.86 dB                 case3
row 7 error, any wider drive than c1 and c4 need              >= 3.57 dB              case3
row 7 error, simulated pair, c4 at 1.08 V / 1.32 V            3.53 / 3.60 dB          hbt_pair, case3
row 7 error, quad net gm over the steps                       3.72 dB                 quad_gain
row 7 error, exponential to vctrl_hi, top at 0.95 / 0.8 I_B   0.86 / 0.41 dB          case3
============================================================  ======================  =================

Row 7 allows 1.5 dB. The residuals run from -3.5 to -3.7 dB at both ends to +2.7 to +2.9 dB at
mid range in case3, hbt_pair and quad_gain; a lower top makes the error worse, and so does more
drive.

Rule for vga_ctrl: I_EXP stays exponential in V_ctrl up to vctrl_hi, and a separate clamp above
vctrl_hi holds c4. c1, c4 and row 7 are checked together on the schematic, with the ``ctrl``
bench driving the core's ``ac`` bench, before the control is laid out.

Case 2 did not hold for decks that signoff runs
-----------------------------------------------

Runs: *case2* (``studies/review2/case2``): one sg13_lv_nmos (w 0.5 um, l 0.13 um) at a fixed
bias while an unrelated source is stepped by ``alterparam`` and ``reset``, under
``signoff sim --samples 4``, and the same in plain ngspice. Under signoff each sample keeps its
draw: the current at the first and last step differs by at most 3.4e-6 uA within a sample, and
ranges over 1.039 to 1.437 uA between samples (sigma 0.212 uA). Plain ngspice without
``.option seed`` draws anew at every ``reset`` (three steps, three currents); with a seed, or
stepping by ``alter`` with no ``reset``, the draw stays. Rule: benches set no seed of their own;
any run Katis makes outside signoff steps by ``alter`` or sets ``.option seed``; the ``ac`` and
``ctrl`` benches print one device's current at the first and last step, so that a redraw shows.

