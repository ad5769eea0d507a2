# Gain at f0 at 300 mVpp: attempts

The project's row level_gain holds the gain at the trimmed f0 within -2 dB to +2 dB with the output at 300 mVpp, in
transient, at every corner. All figures are from the schematic netlists, by `signoff sim signoff/meaqf.toml BENCH
--corner C --samples 0 --at vdd=V --at temp=T` at each corner's own supply and temperature, unless another run is
named. "Small-signal gain" is the trim bench's gain_db at the trimmed codes, "level" the thd bench's gain_level_db.

## 1. First cut

Gm5 as an OTA, 5.5 uA tails, Gm/Io 3.4 per volt (runs/signoff.md, the sign-off of the first cut).

| Corner | Level (dB) | Shift of f0 (%) |
|---|---|---|
| tt | -4.39 | -2.27 |
| ss_cold | -5.73 | -1.95 |
| ss_hot | -3.44 | -2.21 |
| ff_hot, ff_cold | none, the trim stopped at the q code end | none |

## 2. Revision with the R5 pair, 7.0 uA tails

Gm5's current went to Gm1, Gm2 and Gm4, and Gm and C fell, so Gm/Io is about 2.4 per volt at tt. The 7.0 uA cut,
with 14-finger tails (its commit is not in the history).

| Corner | Level (dB) | Shift of f0 (%) | THD (%) |
|---|---|---|---|
| tt | -0.99 | -1.10 | 0.127 |
| ss_cold | -1.12 | -1.14 | 0.134 |
| ss_hot | +0.60 | -0.73 | 0.071 |
| ff_hot | -0.86 | -1.09 | 0.131 |
| ff_cold | -2.65 | -1.59 | 0.197 |

Missed at ff_cold, where a PTAT bias and bcs rppd raise Gm/Io most.

## 3. Tails at 7.5 uA

Fifteen tail fingers in place of fourteen, the output sources unchanged, so the CM sinks carry less at balance and
the CMFB mirrors were re-centred (6/7 and 4/5). Supply 112.7 uA at tt (supply bench). This circuit is the one kept.

| Corner | Level (dB) | Shift of f0 (%) | THD (%) | Small-signal gain (dB) |
|---|---|---|---|---|
| ff_cold | -2.21 | -1.39 | 0.179 | |
| ss_hot | | | | +1.61 (Q 38.7) |

Still missed at ff_cold by 0.21 dB. The remaining figures of this circuit are in runs/signoff.md.

## 4. Gm3 and Gm6 4% higher (not kept)

The damping cells' degeneration was cut from 2 x 152 kOhm to 2 x 146 kOhm, which lifts every gain by about 0.3 dB.

| Corner | Level (dB) | Shift of f0 (%) | THD (%) | Small-signal gain (dB) |
|---|---|---|---|---|
| ff_cold | -1.92 | -1.39 | 0.177 | +0.27 (Q 32.0) |
| ss_hot | +1.41 | -0.55 | 0.045 | +2.15 (Q 40.0) |
| ss_cold | | | | +1.15 (Q 35.8) |

The level row then holds at ff_cold, but the locked gain row fails at ss_hot, where Q after trim drifts to 40 at
1.08 V and 70 C. The small-signal gain follows Q at each corner, and Q after trim runs from 32 at ff_cold to 39 to
40 at ss_hot, so no single Gm6 meets both rows with this drift and this compression.

## Analysis

The gain at the trimmed f0 at level is the small-signal gain less the detuning by the compression of Gm1, Gm2 and
Gm4, 1/sqrt(1 + (2 Q df/f0)^2). The compression goes as (Gm/Io)^2 and is largest at ff_cold (PTAT current 9% low,
bcs rppd). Fewer decibels are lost only with more tail and source current (the supply row leaves about 7 uA), a
smaller drift of Q over supply (which would let Gm6 rise), or a G5 that compresses as Gm4 does. The row stays in
signoff/pending with its best figure, -2.21 dB at ff_cold.
