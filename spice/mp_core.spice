* mp_core: sources, steering switches and replica amplifier
* VGPA (amplifier output), VGP (gate bus) and REP are ports so that benches
* can break the replica loop and judge start-up on the drawn core.
.subckt mp_core VDD VSS VBN VBNC VBP VBPC RANGE RESET_B UP UPB DN DNB OUT X VGPA VGP REP
xisrc VDD VSS VBN VBNC VBP VBPC VGP RANGE IUP IDN IUPR IDNR mp_isrc
xsw VDD VSS IUP IDN IUPR IDNR UP UPB DN DNB OUT X REP mp_sw
xramp VDD VSS VBP RESET_B REP OUT VGPA mp_ramp
.ends mp_core
