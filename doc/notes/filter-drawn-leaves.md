# Rows that moved with every leaf drawn

Every bench of signoff/hammer_pole.toml now simulates all nine leaves (bias, agnd, the four
top-level conveyor cells and the three integrators) from their reduced extractions. Three
changes came together: the schematics in drawn fingers (note "Schematics in drawn fingers"),
25 fixed units in place of 28 (note "Trim range centred on the drawn conveyors"), and the
extractions themselves. This note gives every row whose worst value moved by more than a tenth
of its margin between the last landed sign-off (integrators extracted, the rest schematics,
28 fixed units, one wide device a transistor) and the whole sign-off run here on 2026-12-25
(`make signoff`, every leaf drawn), and which change moved it.

## How the cause was found

Each bench that carries a moved row was run once more at the corner of its worst value, with
every leaf as its schematic (`signoff sim signoff/hammer_pole.toml BENCH --corner CORNER
--samples 0 --schematic`), on three trees: before the finger-form schematics, after them, and
the present one. The step from the first to the second column is the finger form, from the
second to the third the 25 fixed units, and from the third to the fourth the extractions.

| Row (bench, corner) | Before, schematic | Fingers, schematic | 25 units, schematic | Present, every leaf extracted | Landed sign-off |
|---|---|---|---|---|---|
| stopband, dB (ac, fast_hot) | 42.77 | 42.82 | 40.99 | 41.96 | 43.8 |
| mid-code cutoff, kHz (ac, fast_hot) | 58.17 | 58.13 | 62.38 | 60.32 | |
| node_swing, mV (swing, slow_cold) | 136.22 | 136.65 | 139.01 | 139.47 | 135.0 |
| full_scale_45k, dB (swing, slow_cold) | -62.98 | -60.99 | -59.66 | -59.82 | -62.4 |
| thd_bandpass, dB (thd_outputs, slow_cold) | -57.64 | -56.31 | -56.64 | -55.95 | -57.9 |
| thd_highpass, dB (thd_outputs, slow_cold) | -44.80 | -44.01 | -43.39 | -43.19 | -44.9 |
| bandpass_centre, % (trim, typical) | 0.70 | 0.67 | 0.65 | 2.06 | 1.85 |
| bandreject_decade, dB (trim, slow_cold) | -0.529 | -0.590 | -0.600 | -0.595 | -0.473 |
| highpass_decade, dB (trim, slow_cold) | -0.637 | -0.693 | -0.716 | -0.682 | -0.583 |
| model_agreement, % (trim, slow_cold) | 0.379 | 0.351 | 0.348 | 0.545 | 0.279 |
| picked code (trim, slow_cold) | 3 | 3 | 6 | 5 | 2 |

The landed column held integrator_1 to integrator_3 extracted, so it already carried part of the
extractions' effect.

## Causes

- stopband, node_swing, full_scale_45k: these benches run at code 16. With three fixed units
  fewer, the mid-code cutoff rose by about 7 % (58.1 to 62.4 kHz at fast_hot, schematic), which
  costs 60·log10(1.07) = 1.8 dB of a third-order roll-off at 300 kHz, and brings the slow_cold
  cutoff nearer the 45 kHz tone, where the inner nodes peak. The trim puts the cutoff back at the
  picked code, so at the picked code nothing moved. The finger form alone took 2 dB of the
  45 kHz distortion (second column); how it does was not traced.
- thd_bandpass and thd_highpass: about half from the finger form and half from the 25 units and
  the extractions, each step a fraction of a dB. They stay 16 and 3.2 dB inside the limit.
- bandpass_centre and model_agreement: moved only with the extractions. The extracted nodes carry
  wiring and junction capacitance that does not scale with the code, and the model's block runs
  fit it less well at the picked code. Not traced further; both keep more than half their margin.
- bandreject_decade and highpass_decade: the finger form, about 0.06 dB at 10 times the cutoff,
  from the conveyors' changed output lag.
- offset (sigma of 30 samples at typical), 0.098 to 0.119 uA: not run on the schematic trees. A
  30-sample sigma has a standard error of about 13 %. The finger form also gives each device the
  kit's mismatch of m = mult fingers, somewhat more than that of separate instances of the same
  fingers (1.38 % against 1.18 % over 40 draws at one size, a figure the project was given and
  did not run). The 300-sample run (README) gives the better figure.
- bank_linearity of integrator_2 (signoff/integrator_2.toml, the extracted block alone), 0.220
  to 0.294 steps at fast_hot: the finger form changed no GDS, so the 25 fixed units moved it,
  through integrator_2's new array (50 fixed units share the split centre group with bit 0, and
  eight dummies take the outer corners; note "integrator_2 layout"). integrator_1 moved from
  0.233 to 0.243 steps and integrator_3 from 0.221 to 0.206. Not run on the old array at the same
  time, so how the new array moves it was not traced.
- Rows that moved away from their limit: offset_bp_nominal and
  offset_br_nominal (now met, the finger form), offset_hp_nominal, x_ports_at_agnd (7.33 to
  0.31 mV: the drawn conveyors and the schematics now agree), the conveyor window rows (the
  finger form, note "Schematics in drawn fingers"), code_write_settling (36.6 to 32.1 us),
  notch_depth (48.1 to 53.9 dB), offset_bp (0.084 to 0.050 uA), trim_range (2 to 5 spare codes)
  and the stretch row dynamic_range (60.06 to 60.12 dB at fast_hot).

Every row stays met.
