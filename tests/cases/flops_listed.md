# Flop kinds

Hand-made test input for the reset check of the synthesised logic.

## Flops without reset

| Flop | Reason |
|---|---|
| `sampled` | sampled on the falling edge, so a reset release would need a half-cycle recovery |
