* mimic_pump: replica-bias charge pump and loop filter
.subckt mimic_pump VDD VSS IBIAS REF FB RESET_B RANGE VCTRL
xpfd VDD VSS REF FB RESET_B UP UPB DN DNB mp_pfd
xbias VDD VSS IBIAS VBN VBNC VBP VBPC mp_bias

* amplifier output joined to the gate bus here
xcore VDD VSS VBN VBNC VBP VBPC RANGE RESET_B UP UPB DN DNB VCTRL X VGP VGP REP mp_core
xbuf VDD VSS VBP VCTRL X X mp_ubuf
xlpf VCTRL VSS mp_lpf
.ends mimic_pump
