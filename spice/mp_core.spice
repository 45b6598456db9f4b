* mp_core: sources, range slices, replica switches and replica amplifier
* VGPA (amplifier output), VGP (gate bus) and REP are ports so that benches
* can break the replica loop and judge start-up on the drawn core.
.subckt mp_core VDD VSS VBN VBNC VBP VBPC RANGE RESET_B UP UPB DN DNB OUT X VGPA VGP REP
xisrc VDD VSS VBN VBNC VBP VBPC VGP IUP1 IUP2 IUP3 IUP4 IDN1 IDN2 IDN3 IDN4 IUPR IDNR mp_isrc

* slice 1 always steers; slices 2 to 4 only in the 100 uA range
xslice1 VDD VSS IUP1 IDN1 UP UPB DN DNB VDD SN X mp_slice
xslice2 VDD VSS IUP2 IDN2 UP UPB DN DNB RANGE SN X mp_slice
xslice3 VDD VSS IUP3 IDN3 UP UPB DN DNB RANGE SN X mp_slice
xslice4 VDD VSS IUP4 IDN4 UP UPB DN DNB RANGE SN X mp_slice

xsw VDD VSS IUPR IDNR SN OUT X REP mp_sw
xramp VDD VSS VBP RESET_B REP OUT X VGPA mp_ramp
.ends mp_core
