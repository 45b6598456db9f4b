# mp_pfd pins

# The up and down paths mirror each other about the die's middle (y = 20 um): REF and UP
# above it, FB and DN below, so that their wiring matches. The switch drives leave on the
# core's side as neighbours, each next to its complement, so that the macro's top can run
# them as matched pairs.
set_io_pin_constraint -pin_names {REF} -region left:22-23
set_io_pin_constraint -pin_names {FB} -region left:17-18
set_io_pin_constraint -pin_names {RESET_B} -region bottom:*
set_io_pin_constraint -pin_names {UP UPB} -region right:20.2-22 -group -order
set_io_pin_constraint -pin_names {DNB DN} -region right:18-19.8 -group -order
