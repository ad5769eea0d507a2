# The longest step of the power-up bench

`python3 -m meaqf.powerup` at tt (1.2 V, 27 C) on the filter with the extracted meaqf_int2 of 318e97a, run with the
module's STEP set to each value below, one ngspice run on one core each, on 2026-12-24. The transient's step is the
longest step that ngspice may take; its truncation-error control shortens it where the circuit moves fast.

| longest step | settle_ramp_us | settle_high_us | settle_low_us | op_gap_mv | wall time |
|---|---|---|---|---|---|
| 20 ns | 25.398 | 10.341 | 5.5103 | 0.00020743 | 185 s (with signoff's set-up) |
| 50 ns | 25.3999 | 10.3397 | 5.50712 | 0.000244127 | 96 s |
| 100 ns | 25.3993 | 10.3388 | 5.50167 | 0.000194401 | 66 s |

The three settling times agree within 0.01 us, against a limit of 100 us, so the bench takes 100 ns. The other
corners were not run at 20 ns and 50 ns.
