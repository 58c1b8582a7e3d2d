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

The extracted columns come from the sign-off run of the clean-clone
`bash .ci/run` of 2026-12-24 at 07:00 (commit a2e5286, `signoff run
signoff/funtick.toml`, SIGNOFF OPEN), in which every whole-circuit bench ran the core as
extracted from its drawing, with C_OUT at 40 pF (eight units on the lift node), R_Z halved
and the shielded routing. The
schematic column comes from the clean-clone run of 2026-12-23 at 19:38, on the
schematic core with C_OUT at 20 pF and lock runs of 100 us and 560 us. "Cut"
marks a row whose CI runs are stopped at their time limit (`minutes` in
`signoff/funtick.toml`), because they need more CPU time than CI can give;
`make long` runs them whole. Every row not met is listed in `signoff/pending`
with its reason.

| Figure | Specification | Schematic, tt | Extracted, tt | Extracted, slow_cold | Extracted, fast_hot |
|---|---|---|---|---|---|
| High-range frequency (kHz) | 1940 to 2060 at tt, 1500 to 2700 | 1995.08 | 1981.06 | 1617.32 | 2462.45 |
| Low-range frequency (kHz) | | 249.475 | 247.732 | 202.334 | 307.914 |
| Range ratio | 7.96 to 8.04 | 7.9971 | 7.9968 | 7.9933 | 7.9972 |
| Power, high range (uW) | at most 20 at tt | 9.41 | 9.97 | 5.78 | 15.22 |
| Period scatter after lock, high and low range (%) | at most 0.02 (design review) | 0.0010, 0.0003 | 0.0018, 0.0001 | 0.0047, 0.0005 | 0.0024, 0.0001 |
| Mismatch error, 3σ (%) | ±1.5 | met in both ranges (100 samples each) | -1.185 to +0.926 over both ranges (100 samples each) | | |
| OTA offset σ (mV, stretch) | at most 1 | 0.63 high range, 0.88 low range | 0.631 high range, 0.878 low range | | |
| Drift, high and low range (%) | ±1.5 | not run | -0.288 to -0.146, -0.260 to -0.116 | -0.427 to -0.034, -0.393 to -0.009 | -0.341 to -0.047, -0.343 to -0.022 |
| Null against lock, high and low range (%) | within ±0.1 (design review) | not run | +0.004, +0.014 | +0.009, +0.019 | +0.010, +0.022 |
| Drift, both ranges | ±1.5 % | cut | cut; outside CI high range -0.268 % (-40 °C, 1.32 V) and -0.304 % (-40 °C, 1.08 V), other points not run | cut | cut |
| Start-up, high range (ramp and enable cases) | at most 100 us | cut | 66.01 and 57.91 us, peaks 3829 and 3844 kHz | 80.74 and 71.61 us, peaks 3589 and 3580 kHz | 65.53 and 63.03 us, peaks 4378 and 4433 kHz |
| Integrator's start-up | at most 100 us | cut | not measured, the run stops at 12.52 us | not measured, the run stops at 37.86 us | not measured, the run stops at 49.30 us |
| Start-up, low range | at most 800 us | 429.75 us (outside CI, C_OUT at 20 pF) | 220.04 us, peak 317.3 kHz | 322.29 us, peak 314.5 kHz | 142.11 us, peak 338.6 kHz |
| Step, both ranges | at most 60 cycles, at most 30 % | cut | cut; outside CI 50 cycles and 17.8 % (high range), 30 cycles and 0.003 % (low range) | cut | cut |

Figures marked "outside CI" come from whole runs of the same benches with
`signoff sim build/long.toml BENCH --corner CORNER`, the configuration that
`make long` writes. The step figures are from the core before its lift node
and shielded routing (commit b83d18d), and the step bench was not rerun
after them. The drift figures are from that core too, with the drift deck
of commit 857fe80.

The start-up rows are no longer cut, and their figures above come from
`signoff sim signoff/funtick.toml BENCH --corner CORNER` on the
configuration that CI runs, not yet from a clean-clone CI run: startup and
soc_start at commit d4f8e81, startup_low at commit 27b927a. CI judges
startup_low and soc_start at tt alone, and `make startup-corners` runs them
at slow_cold and fast_hot.

The mismatch rows run on the OTA and branch-mirror schematics (the drawn core
is not simulated with mismatch). The extracted core locks 0.8 % lower than
the schematic at tt, because the switch nodes' wiring adds to C_SW.

Block rows met at every corner in the extracted run: bias_startup,
share_time_constant, lag_match, rref_residual, ota_input_headroom, ota_gain,
ota_one_state (the OTA has one operating point, from two starting guesses),
the vctl window rows, assist_current, duty_independence, leakage_vc, the phase
rows and mirror_ratio. The VCO rows are met where measured; the VCO's
low-range tuning run at fast_hot stops in ngspice. The planted mirror fault
(a finger dropped from one mirror unit) fails mirror_ratio.
`doc/crossings.rst` has every block bench at the crossings of the
specification's ranges, from before the OTA benches and the core's routing
were reworked; their crossing figures since are in the design notes.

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
bench of the whole circuit). The null and ratio figures are from `signoff sim
signoff/funtick_core.toml core_null --corner CORNER` and the rest from the
clean-clone CI run of 2026-12-24 at 07:00 (`signoff run
signoff/funtick_core.toml -j 2`), which ended in SIGNOFF PASS.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| High-range null (kHz) | 1981.17 | 1617.48 | 2462.70 |
| Low-range null (kHz) | 247.768 | 202.371 | 307.982 |
| Null ratio (7.96 to 8.04) | 7.9961 | 7.9927 | 7.9962 |
| Plate capacitance spread (fF, at most 2) | 0.052 | 0.052 | 0.052 |

DRC has no violation in the kit's KLayout deck, LVS matches 174 devices and
13 ports, the extracted wiring is 4259 fF and the area is 0.293 mm²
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
largest step of 2 ns in the high range and 8 ns in the low range, the cure
for the runs that stopped (design notes). trtol 7 was chosen by its edge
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
| lock | f_high_khz, f_low_khz, range_ratio, power_uw, scatter_high_pct, scatter_low_pct | both ranges, 60 us and 250 us; mean over the last 16 locked cycles, refused unless the 16 before agree within 0.1 %; the period scatter about a five-period moving average |
| drift | f_point_khz, f_reference_khz, drift_pct | the detector's null at the row's supply and temperature, then at 1.2 V and 27 °C on the same process corner in the same deck |
| null | f_null_high_khz, f_null_low_khz, null_ratio | the detector's null in both ranges at the corner's supply and temperature; goals hold it within 0.1 % of the lock at each corner |
| drift_loop (outside CI) | f_point_khz, f_reference_khz, drift_pct | the closed loop from near-lock states that searches on a VCO copy find, 60 us and 250 us a run |
| startup | time_us, final_khz, peak_khz | high range: a 10 us supply ramp with enable tied to the supply, and enable rising at 2 us after a 1 us ramp with enable low (time from enable); at most 150 us each |
| startup_low | time_us, final_khz, peak_khz | 10 us supply ramp in the low range; at most 960 us |
| step | settle_cycles, excursion_pct, step_pct, lock_spread_pct | a current step into ictl through 10 MΩ, calibrated to 5.0 ± 0.25 % on a free-running VCO copy at the locked frequency; the loop starts from the lock bench's near-lock state with the copy's vctl, is stepped once its last 16 periods agree within 0.015 % in groups of four (refused above 0.02 %), and ends once its last 16 periods lie within 0.2 % of the 16 before the step, or 64 cycles after it |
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

The table below is `python3 tools/run_times.py` on the clean-clone run named
above. Each run is one single-threaded ngspice process. The tool takes a run's
span from its deck to its last written file, so runs cut at their time limit
show only their start, and runs that shared a core count twice. In that run
the drift, start-up, step and soc_start runs were cut at 12 s, which the
tool's patience makes 36 s.

| Bench | Runs | One run at tt (s) | All runs (s) |
|---|---|---|---|
| bias_start | 3 | 10 | 31 |
| drift | 24 | 61 | 1902 |
| leakage | 6 | 5 | 22 |
| lock | 3 | 1352 | 4245 |
| mirror_ratio | 3 | 0 | 1 |
| mismatch | 200 | 7 | 1575 |
| null | 3 | 65 | 224 |
| ota_assist | 3 | 1 | 4 |
| ota_op | 6 | 1 | 32 |
| ota_range | 6 | 1 | 7 |
| phases_timing | 6 | 19 | 507 |
| review_duty | 6 | 171 | 734 |
| review_switch | 4 | 1 | 3 |
| rref_tc | 3 | 0 | 1 |
| soc_start | 3 | 1 | 3 |
| startup | 3 | 2 | 4 |
| startup_low | 3 | 1 | 4 |
| step | 6 | 4 | 27 |
| vco_tune | 6 | 125 | 785 |
| core_null (funtick_core.toml) | 3 | 70 | 224 |

The start-up runs are no longer cut. The table below gives their user CPU
time (`/usr/bin/time` around `signoff sim signoff/funtick.toml BENCH --corner
CORNER`, one ngspice process each, at the commits named under Results) and
the simulated time at which each run ended.

| Bench | Corner | CPU (s) | Run ended (us) |
|---|---|---|---|
| startup | tt | 1911 | 99 (ramp case), 93 (enable case) |
| startup | slow_cold | 1799 | 119, 111 |
| startup | fast_hot | 2195 | 97, 95 |
| startup_low | tt | 715 | 376 |
| startup_low | slow_cold | 794 | 504 |
| startup_low | fast_hot | 562 | 312 |
| soc_start | tt | 47 | 12.52, stopped |
| soc_start | slow_cold | 193 | 37.86, stopped |
| soc_start | fast_hot | 643 | 49.30, stopped |

CI runs startup at the three corners and startup_low and soc_start at tt,
about 111 CPU minutes, and `make startup-corners` takes the other 37. A
high-range start-up microsecond costs 7.8 s (slow_cold) to 11.4 s
(fast_hot) at the present accuracy, and each case runs 30 to 40 us past
its start-up time while the loop's ringing decays to the 0.1 % lock check.
The three start-up runs therefore take about 98 CPU minutes, where about
30 are available to them within the 200-minute aim, and with them the whole
CI run comes to about 255 single-core minutes.

The whole `.ci/run` of 07:00 took 26 minutes 0 s on eight cores, while one
lock run outside CI shared them, and 145 single-core minutes by `time`
(user time of every process it started). The earlier clean-clone runs of
the day took 21 minutes 45 s on six cores (125 single-core minutes) and
23 minutes 47 s on eight (144). The aims are 30 minutes on eight cores and
200 single-core minutes. Both configurations run side by side, and the three lock runs,
about 23 minutes each, set its length in that run. The start-up run at
fast_hot, 37 minutes on one core, will now set it. The whole runs that CI
cuts need, at tt: about 60 CPU minutes a step run and 60 a high-range
drift run with its near-lock searches.
