# quotes copied by command from the paper's text

[inputs.iip3_dbm]
value = 15
unit = "dBm"
source = "Section 3"
quote = "The circuit is optimized for NF=10 dB (@27° C) and $IIP_3=15$ dBm to provide a safety margin"
note = "the figure that the paper designs to; its receiver budget asks 12 dBm (Section 3: \"then the VGA is optimized for 16dB NF and 12dBm IIP_3\")"

[inputs.nf_db]
value = 10
unit = "dB"
source = "Section 3"
quote = "The circuit is optimized for NF=10 dB (@27° C) and $IIP_3=15$ dBm to provide a safety margin"

[inputs.temp_c]
value = 27
unit = "C"
source = "Section 3"
quote = "The circuit is optimized for NF=10 dB (@27° C) and $IIP_3=15$ dBm to provide a safety margin"

[inputs.vdd_v]
value = 1.8
unit = "V"
source = "Section 4"
quote = "using 1.8 V single supply voltage"

[inputs.gain_span_db]
value = 48
unit = "dB"
source = "Table 3"
quote = "Linear-in-dB gain variation\t48 dB (-16 dB to 32 dB)"

[inputs.source_ohm]
value = 50
unit = "ohm"
assumed = "the paper states no source resistance and gives IIP3 in dBm; dBm are taken re 50 ohm, as usual, and the noise figure against the same 50 ohm"

[inputs.un_cox_ua_per_v2]
value = 300
unit = "uA/V^2"
assumed = "the paper states no process figure; 300 uA/V^2 is an NMOS of about 4 nm oxide (8.4 fF/um^2) with an effective mobility near 360 cm^2/Vs, usual for the paper's 1.8 V process generation"

[paper.i_b_ma]
value = 5.7
unit = "mA"
source = "Section 3"
quote = "results with $I_B=5.7$ mA and $(W/L)_{1,2,3,4}=72$"

[paper.w_over_l]
value = 72
source = "Section 3"
quote = "results with $I_B=5.7$ mA and $(W/L)_{1,2,3,4}=72$"

[paper.table1_w_um]
value = 60
unit = "um"
source = "Table 1, M1 to M4"
quote = "M _{1,2,3,4}\t60\t0.72"

[paper.table1_l_um]
value = 0.72
unit = "um"
source = "Table 1, M1 to M4"
quote = "M _{1,2,3,4}\t60\t0.72"
