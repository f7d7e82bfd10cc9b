# Flop kinds

Hand-made test input for the reset check of the synthesised logic, with no list of flops without reset.
