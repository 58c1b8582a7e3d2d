# Funtick

Funtick is a switched-capacitor frequency-locked RC oscillator for IHP SG13G2,
the always-on sleep and wake-up clock of a low-power radio SoC. It runs at
2 MHz or 250 kHz from one supply of 1.08 to 1.32 V over -40 to 85 °C, and is
designed for a frequency drift within ±1.5 % over supply and temperature
without trimming. A beta-multiplier reference sets one current, which matched
PMOS mirrors copy into two branches of 1.2 uA. One branch flows through
R_REF (250 kΩ) and sets V_R. The other charges C_IN+ and is drained by C_SW,
switched at the output frequency. An OTA compares the two held voltages and
tunes a current-starved ring VCO until they are equal, so F = 1/(R_REF·C_SW),
with C_SW = 2 pF in the high range and 16 pF in the low range.

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv devices,
resistors and MIM capacitors. The core is drawn (`doc/layout.png`) and judged
alone, extracted, by `signoff/funtick_core.toml`. Every whole-circuit bench
runs the core as Magic extracts it from that drawing, with its wiring
capacitance, and the other blocks as schematics.

## Block diagram

```
 funtick_bias         funtick_core (drawn: layout/funtick_core.py)
 +------------+ ibranch +--------------------------------------------------+
 | beta       |-------->| mirror -> vr: R_REF, C_R -> hold -> hold2_r      |
 | multiplier |  iota   |        -> vc: C_IN+, slices -> hold -> hold2_c   |
 | start-up   |-------->| OTA(hold2_c, hold2_r) + assist -> R_Z + C_OUT    |--+ vctl
 +------------+         | lift: 8 of 20 C_OUT units raised by enable       |  |
                        +--------------------------------------------------+  |
                            ^ share, reset, track, transfer                   |
                         +--+---------------+    +-----------------+          |
                         | funtick_phases   |<---| funtick_vco     |<---------+
                         +------------------+    | vctl -> ictl,   |
                                                 | ring, buffer    |---> clk
                                                 +-----------------+
 vdd, vss, enable and low_range go to every block
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| enable | input, static | high runs the oscillator and lifts C_OUT's start level to about 0.4 vdd; low stops it with clk low, turns the bias off and discharges vc and C_OUT |
| low_range | input, static | low selects 2 MHz (one slice), high selects 250 kHz (eight slices) |
| clk | output | full-swing clock |

## Results

Every figure below comes from the sign-off run of the clean-clone `bash
.ci/run` of 2026-12-25 at 15:18 (commit 0ade299, `signoff run
signoff/funtick.toml`). In that run every whole-circuit bench ran the core as
Magic extracts it from its drawing (source: extracted), and the other blocks
as schematics. Every binding row is judged there at every corner that it
names. Rows not met, and rows whose run did not give a figure, are listed in
`signoff/pending` with their reasons. The mismatch rows run on the OTA and
branch-mirror schematics (source: schematic), since the drawn core is not
simulated with mismatch.

| Figure | Specification | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| High-range frequency (kHz) | 1940 to 2060 at tt, 1500 to 2700 | 1982.03 | 1617.83 | 2464.51 |
| Low-range frequency (kHz) | | 247.747 | 202.421 | 308.006 |
| Range ratio | 7.96 to 8.04 | 8.0002 | 7.9924 | 8.0015 |
| Power, high range (uW) | at most 20 at tt | 10.24 | 5.93 | 15.52 |
| Peak period scatter after lock, high and low range (%) | | 0.021, 0.007 | 0.048, 0.003 | 0.026, 0.002 |
| Drift, high range, over the 4 supply and temperature points (%) | ±1.5 | -0.308 to -0.122 | -0.431 to -0.020 | -0.357 to -0.025 |
| Drift, low range (%) | ±1.5 | -0.261 to -0.108 | -0.375 to -0.011 | -0.319 to -0.005 |
| Null against lock, high and low range (%) | within ±0.1 (goals) | -0.005, +0.011 | -0.001, +0.013 | +0.036, +0.021 |
| Start-up, ramp and enable cases (us) | at most 100 | 46.86, 38.10 | 65.83, 56.52 | 39.56, 36.12 |
| Start-up peak frequency, ramp and enable cases (kHz) | | 3384, 3387 | 2917, 2910 | 4179, 4190 |
| Bias start-up, enable case (us) | at most 50 | 1.16 | 1.40 | 1.06 |
| Settle, high range (cycles) | at most 60 | 41 | 22 | 45 |
| Excursion, high range (%) | at most 30 | 8.3 | 4.0 | 12.8 |
| Settle, low range (cycles) | at most 60 | 19 | 24 | 21 |
| Excursion, low range (%) | at most 30 | 0.22 | 0.21 | 0.21 |
| Mismatch error, 3σ over both ranges, 100 samples each (%) | ±1.5 | -1.219 to +0.974 | | |
| OTA offset σ, high and low range (mV, stretch) | at most 1 | 0.667, 0.931 | | |
| Start-up, low range (us, the project's row, tt in CI) | at most 800 | 153.68 | | |
| Integrator's start-up (us, tt in CI) | at most 100 | no figure: the run stops at 19.75 us | | |

The drift figures are the null of the open frequency detector at each of the
four points (-40 and 85 °C, 1.08 and 1.32 V) against its null at 1.2 V and
27 °C on the same process corner. The closed-loop drift (`make drift_loop`)
has not been run at those points; the two closed-loop figures that exist,
-0.268 % and -0.304 % (high range, tt, -40 °C at 1.32 and 1.08 V), come from
whole runs of the closed-loop drift deck of commit 857fe80 on the core of
commit b83d18d, before its lift node and shielded routing. The settle and excursion figures are the step bench's, which
starts every corner from its near-lock state and waits for lock before the
step, a current step at vctl across R_Z, and runs 122 cycles after it. The
OTA's faster mirror (the fourth attempt in `doc/attempts/settle_high.rst`)
meets settle_high at every corner. The peak period scatter is the largest
deviation of a period from a five-period moving average, which the accuracy's
occasional 0.2 ns edge error sets (design notes).

`make box` (the step bench at ff, 85 °C, 1.08 V and ss, -40 °C, 1.32 V, on
the benches and cells of commit 0ade299, run beside that CI run) met every
step row: at ff, 85 °C, 1.08 V the high range settled in 50 cycles (excursion
9.6 %) and the low range in 29 (0.27 %); at ss, -40 °C, 1.32 V the high
range in 36 (6.3 %) and the low range in 19 (0.05 %).

Block rows met at every corner in that run: bias_startup,
share_time_constant, lag_match, rref_residual, ota_input_headroom, ota_gain,
ota_one_state, the vctl window rows, assist_current, leakage_vc and
mirror_ratio. duty_independence, the VCO rows and the phase rows run at tt in
CI (met) and at the other corners in `make corners`; the VCO's low-range
tuning run at fast_hot stops in ngspice. The planted mirror fault (a finger
dropped from one mirror unit) fails mirror_ratio. `doc/crossings.rst` has
every block bench at the crossings of the specification's ranges, from before
the OTA benches and the core's routing were reworked; their crossing figures
since are in the design notes. `make corners` and `make startup-corners` have
not been run on the OTA of commit 0ade299.

### Drawn core

The core is drawn by `layout/funtick_core.py` (gdstk) on device cells that
the kit's KLayout PCells make. The eight slices and the ten C_IN+ units share
one MIM array, slice 0 in its middle and the other slices about it, inside a
ring of dummy units, with a grounded TopMetal1 strip between every two units.
One slice cell (plate, share and reset switches) is placed eight times. The
eight fingers of the replica on vr sit in ring units above and below the
slices, each in a copy of the slice cell whose plate is tied to vss, so that
every finger has a share switch's shape and surroundings. The branch mirror's
fingers, each a stack of three 8 um units, are interdigitated about one centre
between two dummies, and the fingers of one device are joined at every joint
of the stack. The OTA's input pair is common-centroid, and its two load stacks
are interleaved unit by unit with both centroids on the row's centre. R_Z is
two copies of R_REF in parallel, and between two dummies each R_REF segment
sits between the same segments of the two copies. C_OUT is two rows of ten
units. The C and R hold paths are mirror images. The null is the clock
frequency at which the OTA's output current averages zero, with the loop open
and the bias and phase generator as transistors (bench `core_null`, the null
bench of the whole circuit). Every figure here is from the clean-clone CI
run of 2026-12-25 at 15:18 (commit 0ade299, `signoff run
signoff/funtick_core.toml -j 2`), which ended in SIGNOFF PASS.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| High-range null (kHz) | 1981.92 | 1617.82 | 2465.39 |
| Low-range null (kHz, high-range null over ratio) | 247.773 | 202.440 | 308.068 |
| Null ratio (7.96 to 8.04) | 7.9990 | 7.9916 | 8.0028 |
| Plate capacitance spread (fF, at most 2) | 0.052 | 0.052 | 0.052 |

DRC has no violation in the kit's KLayout deck, LVS matches 174 devices and
13 ports, the extracted wiring is 4264 fF and the area is 0.293 mm²
(the same run). The null bench's operating points converge through gmin
stepping from the initial conditions on vc and the holds. Mismatch is not
simulated on the drawn core.

## Use

    make run     # the whole oscillator at tt in both ranges: frequencies, range ratio and power
    make test    # everything CI runs: the measurement tests and the sign-off run
    make layout  # build/funtick_core.gds (needs gdstk from PyPI); make doc/layout.png redraws the picture
    make setup   # the Python packages that the drawing and the tests use (gdstk, pytest)
    make drift_loop  # the closed-loop drift at the 24 points of the drift rows (about an hour of CPU a run)
    make box     # the step bench at the box points of highest and lowest loop gain, both ranges
    make startup-corners  # startup_low and soc_start at slow_cold and fast_hot, which CI runs at tt alone
    make corners  # review_duty, vco_tune and phases_timing at slow_cold and fast_hot, which CI runs at tt alone

On a fresh clone (commit 45977a1) with an empty HOME, `make setup` and then
`make run` built the layout and ran the lock bench at tt in 7 min 45 s (466 s
of user time): 1981.1 kHz and 247.735 kHz, ratio 7.9968, 10.10 uW.

The project needs `signoff`, the sign-off command installed on the design
machines (with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`). `make test`
ends with `signoff run signoff/funtick.toml` and `signoff run
signoff/funtick_core.toml`, whose last lines are the verdicts.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending`, which CI prints, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | funtick, funtick_bias, funtick_vco, funtick_phases and funtick_core |
| `cells/core/` | the core's subcircuits: rref, mirror, ota, slice, sample_hold |
| `bench/` | ngspice decks, with their Python post scripts in `bench/post/` |
| `layout/` | the core's drawing script and its KLayout helpers (device cells, picture) |
| `measure/` | waveform measurements (period, frequency, settling, excursion) |
| `tests/` | tests of `measure/`, with their synthetic inputs in `tests/cases/` |
| `tools/` | sizing scripts, the generators of `tables/`, and the crossings run (`crossings.toml`, `crossings.py`) |
| `tables/` | gm/ID and delay tables swept from the kit's models (generated) |
| `signoff/` | the sign-off configurations, the specification's limits and the pending list |
| `doc/` | design notes, the design review, recorded attempts and the crossings table (generated) |

## Verification

Whole-circuit benches start near lock from initial conditions, except the
start-up benches, and count output cycles. They share one accuracy,
`bench/accuracy.inc`: trapezoidal integration, reltol 1e-4, trtol 7, and a
largest step of 2 ns in both ranges, with which the Newton iterates that a
step across a clock edge sends off stay at tens of volts rather than
kilovolts (design notes). trtol 7 was chosen by its edge
error against a gear reference at reltol 1e-5 and a 0.5 ns largest step:
0.019 % rms period by period and 0.001 % on the mean of 16 periods, at 0.69
of the CPU time of trtol 1 (the design notes' accuracy table names the
runs). The lock runs start from each
corner's own near-lock state (`bench/lock_point.inc`). Final values are always taken from
cycles or runs that the judged figure does not include. The start-up benches
run in segments (2 us in the high range, 16 us in the low range) and stop
once the mean frequency of the last 16 cycles agrees within 0.1 % with that
of the 16 before, at two pauses in a row. The last 16 cycles give the final
frequency, and the start-up time is judged on the cycles before them. A run
that never shows lock, or never comes within 1 % of its final frequency
(2 % of the final current for the bias), is charged its whole length.

| Bench | Figures | Method |
|---|---|---|
| lock | f_high_khz, f_low_khz, range_ratio, power_uw, scatter_high_pct, scatter_low_pct | both ranges, 25 us and 150 us from the corner's near-lock state; mean over the last 16 (high range) and 12 (low range) cycles, refused unless as many before agree within 0.1 %; the period scatter about a five-period moving average |
| drift | f_point_khz, f_reference_khz, drift_pct | the detector's null at the row's supply and temperature, then at 1.2 V and 27 °C on the same process corner in the same deck |
| null | f_null_high_khz, f_null_low_khz, null_ratio | the detector's null in both ranges at the corner's supply and temperature; goals hold it within 0.1 % of the lock at each corner |
| drift_loop (outside CI) | f_point_khz, f_reference_khz, drift_pct | the closed loop from near-lock states that searches on a VCO copy find, 60 us and 250 us a run |
| startup | time_us, final_khz, peak_khz | high range: a 10 us supply ramp with enable tied to the supply, and enable rising at 2 us after a 1 us ramp with enable low (time from enable); at most 150 us each |
| startup_low | time_us, final_khz, peak_khz | 10 us supply ramp in the low range; at most 960 us |
| step | settle_cycles, excursion_pct, step_pct, lock_spread_pct | a current step from zout into vctl, which flows back through R_Z alone, calibrated to 5.0 ± 0.25 % on a free-running VCO copy whose vctl sits behind a copy of R_Z at the locked frequency; the loop starts from the lock bench's near-lock state with the copy's vctl, is stepped once its last 16 periods agree within 0.02 % in groups of four, and runs 122 nominal cycles after the step (at least 120 are required) |
| bias_start | settle_us | 1 ms supply ramp and enable rising |
| mismatch | error_pct, offset_mv | fixed-seed operating points of the OTA and the branch mirror; a bench feedback source from the OTA's output current to its input finds the offset |
| mirror_ratio | ratio_error_pct | the branch mirror alone, r branch on R_REF and c branch held at v(vr); the planted mirror fault's row |
| leakage | vc_vr_pct and the other held nodes | the core with its switches in their lock states and every held node at its lock voltage; off-state currents as shares of F |
| soc_start | time_us, peak_khz | the integrator's start: 10 us ramp through a 10 Ω regulator output, tie cells and buffers on the pins, a kit flip-flop on clk, no initial conditions |
| review_duty, review_switch, rref_tc, ota_op, ota_range, vco_tune, phases_timing | see the design review | block decks for the review's cases; `python3 tools/crossings.py` runs them once at the crossings of the specification's ranges and writes `doc/crossings.rst` |
| core_null (funtick_core.toml) | f_null_high_khz, f_null_low_khz, null_ratio, plate_spread_ff | the null bench on the drawn core's configuration; the plate spread from the extracted netlist |

The frequency detector is the bias, the extracted core and the phase
generator, clocked by a pulse source with 1 ns edges through a kit buffer
(sg13g2_buf_1) and loaded as the clk pin is. vctl is held at 0.55 V by a bench
source, whose current is the OTA's output current, and zout sits at vctl, so
R_Z carries none. The null is the clock frequency at which that current
averages zero over whole cycles (`bench/detector.inc`,
`bench/null_search.inc`). Each null is found in seven clock cycles:

1. An operating point gives V_R, R_REF at 1.2 uA and a slice capacitor, and
   the first frequency is 1/(k·N·R_REF·C_slice), with k taken from tt.
2. Three cycles at that frequency, from vc and the holds near their fixed
   point, give the fixed points of vc, hold2_c and hold2_r from their three
   samples at mid-reset and their two poles, which are the same at every
   corner.
3. Two trials of two cycles start from those fixed points, scaled to each
   trial's period, one at the first frequency and one where hold2_c over
   hold2_r puts the null. The OTA's current is averaged over each trial's
   second cycle.
4. A secant in the period gives the null.

Over the lock voltages of the drift points the null moves by less than
0.05 % with vctl (design notes).

### CPU time

The plan was every binding row at every corner that it names, and the
project's own rows at tt with their other corners in make targets, within
200 single-core minutes and about 30 minutes on eight cores. The table is
`python3 tools/run_times.py build/signoff/funtick/spec` on the clean-clone
run named under Results (each run is one single-threaded ngspice process, and
the tool takes its span from its deck to its last written file), with the
simulated time of one run. No bench is cut by its `minutes`: each is a guard
against a runaway run, at least twice the longest run measured.

| Bench | Runs (corners) | Simulated time of one run | One run at tt (s) | All runs (s) |
|---|---|---|---|---|
| lock | 3 (tt, slow_cold, fast_hot), both ranges a run | 25 us high range, 150 us low range | 1773 | 5289 |
| startup | 3, two cases a run | ramp and enable cases to about 60 to 90 us, ended once the tail agrees | 2464 | 7039 |
| step | 6 (three corners, two ranges) | copy search about 30 to 40 cycles of the VCO alone, loop 24 to 40 cycles to lock and 122 after the step | 1514 (high range), 3856 (low range) | 15984 |
| drift | 24 (three corners, two ranges, four points) | the detector's null at the point and at 1.2 V and 27 °C, seven cycles a null | 197 | 3779 |
| mismatch | 200 (tt, 100 samples a range) | operating points | 3 | 2071 |
| null | 3 | seven cycles a range | 112 | 327 |
| startup_low | 1 (tt) | to its end at 360 us | 1897 | 1897 |
| soc_start | 1 (tt) | up to its stop at 19.75 us | 180 | 180 |
| review_duty, vco_tune, phases_timing | 2 each (tt, both ranges) | block transients | 322, 165, 38 | 1068 |
| bias_start, leakage, mirror_ratio, ota_*, review_switch, rref_tc | 3 to 6 each | operating points and short transients | 0 to 92 | 281 |

The clean-clone `.ci/run` of 2026-12-25 at 15:18 (commit 0ade299, SIGNOFF
OPEN and PASS, empty HOME, `/usr/bin/time -v`, user and system time of every
process that it started) took 102 min 41 s on eight cores and 534 single-core
minutes. `make box` ran its four step runs on the same machine for all but
the last six minutes of it, so twelve runs shared eight cores and the spans
above are longer than the runs' CPU time (they add up to 632 minutes); the
drift runs, whose decks did not change, took 1.6 times their spans in the
run of 11:52 (commit bb1b28d: 61 min 9 s and 430 single-core minutes). A second clean-clone run at 17:12 (commit d7ce3f7, which renames the null's
low-range step only), with the machine otherwise idle, gave the same
figures in 81 min 34 s and 484 single-core minutes. The low range's largest step is now 2 ns, as in the high range, which costs about
1.9 times as much CPU a low-range microsecond as the former 8 ns (design
notes). Against the aims of 30 minutes on eight cores and 200 single-core
minutes the run is far over on both, and the model bench of the next step
needs about 20 minutes more; this is listed in `signoff/pending` (ci_time).
The low-range step runs (51 to 71 minutes each in that run) set the run's
length: they start about half an hour in, after the drift and mismatch runs.

The stacks that neither matching nor the drawing needs are single devices
again (the VCO's reference and the bias start-up pull-up). The cells hold 246
MOS instances (instance lines of `cells/` and `cells/core/`), 52 of them units
named as stack members (the OTA's eight-unit loads, mirrors and sense copies,
and its cascode-bias diodes), and the branch mirror's devices are stacks of
three 8 um units, which its matching and the drawing need.
