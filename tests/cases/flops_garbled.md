# Flop kinds

Hand-made test input for the reset check of the synthesised logic. The row has no reason.

## Flops without reset

| Flop | Reason |
|---|---|
| `sampled` | |
