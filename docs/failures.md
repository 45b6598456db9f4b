# Design failures

Each entry names the block, what failed, the cause and the fix.


## mp_ubuf: buffer latched to the supply
The first cut took the first-stage output at the drain of the INM device, so the loop through INM had positive feedback and X sat at VDD. The output is now taken at the INP device's drain, with the mirror diode on the INM side (the same in mp_ramp).

## Wide single-finger PMOS reads a high threshold
A sg13_lv_pmos of w=40u with ng=1 needed 0.15 V more gate drive than the same device with ng=4, which would have spent the input pair's headroom at ss_cold. Every wide device in mp_ramp and mp_ubuf is drawn with fingers of 5 um or less.

## mp_ramp: VGP kicked at the release of RESET_B
With the output stage parked and the first stage free, D1 drifted high during reset. At the release VGP fell by 0.35 V within 0.1 us, REP ran into the up source's limit, and the degenerated input pair, giving less than 1 uA for a 50 mV error, needed up to 7 us at ss_cold to bring it back. The reset now also shorts INP to INM and D1 to D2, so the amplifier leaves reset at its balance point.

## mp_ramp: precharge through a switch to VBP slowed VBP
Tying OUT to VBP while D1 was held put the 20 pF Miller capacitor on VBP, which then took over 2 us to settle after the supply ramp. In reset the output PMOS is now diode-connected instead and carries the output stage's own current, so OUT settles within 40 to 75 mV of VBP (stand-in replica branch, every corner) and VBP sees gate loads only.

## mp_ramp: right-half-plane zero near crossover
With a 7.5 uA second stage, 1/gm2 was close to the 6.3 kohm nulling resistor, and the Miller zero sat near 2 MHz. The replica loop had 42 deg at 4.2 kohm. The second stage now runs at 15 uA, which moves the zero into the left half-plane at every corner.

## mp_bias: VBP branch carried 18 % too much
The first cut fed the VBP diode from an NMOS sink without a cascode, so the sink sat at 0.6 V against the reference's 0.15 V and drew 11.8 uA for 10 uA. Every sink in mp_bias now has a cascode on VBNC, and a start-up device keeps the bias out of its zero-current state.

## mp_bias: DC operating point with IBIAS at tens of volts
With the cascodes off in the first Newton steps, the ideal 10 uA source drove IBIAS to 75 V and the operating point settled with VBN near 1e15 V (ss_cold, control node at 0.30 V). The start-up device now runs from IBIAS into VBNC, so IBIAS is clamped near VBNC plus a threshold until the cascodes conduct. In operation it is off because IBIAS sits below VBNC.

## mp_sw: up switch starved at ss_cold
With its gate at VDD and its source at 0.50 V, a 4 um NMOS up switch needed 0.6 V of drain-source voltage for 100 uA at ss, 0 C, which pushed the up cascode into triode. Fingers of 4 um also read a higher threshold than wide ones. The up switch is now 24 um in two fingers. At ss_cold it holds its drain 32 mV above a 0.50 V control node, and the up current stays within 1 % of its line up to 0.56 V.

## mp_isrc: idle units leaked into the 25 uA range
In the 25 uA range the three idle main units had their cascode gates at the rails while the cascode sources floated to the same rail, so each cascode sat at zero gate-source voltage. At ff, 85 C their leakage gave 1.2 % mismatch. Each idle unit now carries its current in a small dump switch, so its cascode is reverse-biased. The sources keep their current, so the loads on VBN, VBP and VGP do not change with RANGE.
