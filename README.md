# Scribetune

Scribetune is a dual-speed telemetry ADC front end for an accelerator die on IHP SG13G2. It is a
fully differential, second-order continuous-time delta-sigma modulator with a 3-bit flash quantizer
and master-slave RC tuning, on 1.2 V sg13_lv MOS. The fast mode (80 MHz clock, 2.5 MHz band) captures
supply droop, and the slow mode (20 MHz clock, 312.5 kHz band) gives current and thermal readings.
The clock and the references come from the user's bench.

```
 inp/inn -R1-+- integ1 -- x1 -R2- integ2 -- x2 -+
 DAC --------+  ota1, cap_array                 +- summer: c0 u + c1 x1 + c2 x2 - c v[n-1] -> 7 comparators -> SR
   ^                                            |  (capacitive direct path)          ladder taps ^          |
   +---------------- retimed code d6..d0 (falling edge) <-----------------------------------------------------+
 master: R_m = 3 R1, ota1, cap_array_master, comparator against (vrefp - vrefn)/3
         -> tune_sar (SystemVerilog, 4-bit search) -> code[3:0] -> code_decoder -> every cap_array
```

Each integration capacitor is a fixed part plus a 4-bit binary-weighted cmim array spanning 0.78 to
1.33 of nominal. One `code_decoder` at the top level drives the gate lines of all six arrays. After
reset, a mode change or the fall of `ovr`, `tune_sar` holds both integrators in reset, lets the bias
and common-mode loops settle for 32 cycles and runs a four-bit search on the master replica, whose
RC product is compared against one clock period. The code it finds sets every array. A search
that ends on 0 is confirmed by one more trial at code 0. A result of 15, or a 0 that the trial does
not confirm, is searched again, up to four attempts in all, after which `done` rises with
`range` set. `mode` multiplies every integration capacitor by four for the slow mode, so each mode
keeps its own RC product with the same resistors.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | analog input | differential input around vcm, full scale ±0.8 V differential (vrefp − vrefn) |
| `vrefp`, `vrefn`, `vcm` | analog input | references of 0.8 V, 0 V and 0.4 V for the DAC, the comparator ladder, the master and the common modes |
| `clk` | input | 80 MHz in the fast mode and 20 MHz in the slow mode, the quantizer deciding on the rising edge |
| `mode` | input | high for the fast mode (80 MHz), low for the slow mode (20 MHz, every integration capacitor four times larger), synchronised by two flops, and a change restarts the search |
| `rst_n` | input | low resets `tune_sar` asynchronously, holding both integrators in reset with `done` low and the code at 0, and the search starts when it rises |
| `ovr` | input | synchronised by two flops, then high puts `ovr3` to `ovr0` on the code bus in place of the search, releases the integrators and raises `done`, and its fall restarts the search |
| `ovr3` to `ovr0` | input | override code, `ovr3` the MSB |
| `d6` to `d0` | output | thermometer code of the quantizer, retimed on the falling clock edge and held for a period, `d0` having the lowest threshold, and k bits high standing for (2k − 7)/7 FS |
| `code3` to `code0` | output | code on every capacitor array, `code3` the MSB, and the trial code while the search runs |
| `done` | output | high once the search has finished or while `ovr` is high, and the integrators run only while it is high |
| `range` | output | high with `done` when the search has failed |
| `vdd`, `vss` | supply | 1.2 V (1.08 to 1.32 V) and ground |

The digital pins swing between vss and vdd. `rst_n` must be released once the supply and the
clock are valid. `mode` must agree with the clock, because a search run at the wrong clock ends
on 0 or 15, which counts as a failed search.

## Results

Every figure below comes from ngspice on the schematic netlists (no layout yet). A row marked
pending is listed in `signoff/pending` with its reason.

Each of `inp` and `inn` drives R1 (10 kOhm of rppd, nominal) into int1's virtual ground at vcm,
and the summer samples it every period on its direct-path capacitors. A source resistance Rs a
side adds to R1, so it scales the modulator's gain by R1/(R1 + Rs) and moves the DC mean at
+0.5 FS with it. The whole-modulator benches (`dc_fast`, `dc_slow`, `sine_tt`, `mode_change` and
their duty and trtol variants) drive the input through 50 Ohm a side, the references through
2 Ohm with 100 pF to ground and the clock through 50 Ohm with 100 ps edges, from an ideal supply.

Figures marked CI come from `signoff run signoff/scribetune.toml` inside the clean-clone
`.ci/run` of commit 3e16683 on this machine, the circuit and row benches of this landing, each the
worst over the corners and samples that its row names. Every one equals the figure of the CI run of
commit 02c5d81, whose cells and row benches are the same. The master OTA's phase margin comes from
the clean-clone CI run of commit 4ca5858, where master_ac measures ota1's loop on the master's own
cells in place of stand-ins (`doc/notes/ota.rst`, bench defects); on the stand-ins it read 58.1 deg.
Every other row figure of that run equals 3e16683's.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| RC product after tuning, fast mode | within 5 % | +4.14 % | ss_cold, sample 1 | met (CI, schematic) |
| RC product after tuning, slow mode | within 5 % | +2.27 % | ss_cold, sample 1 | met (CI, schematic) |
| RC product at the nominal code, fast and slow (reported) | none | -19.3 to +25.3 % | ff_cold to ss_hot | reported (CI, schematic) |
| RC product after tuning within 3 %, fast and slow (stretch) | within 3 % | +4.14 and +2.27 % | ss_cold, sample 1 | fast missed, slow met (CI, schematic) |
| First OTA unity-gain bandwidth, with its integrator load | at least 150 MHz | 155.1 MHz | ss_cold | met (CI, schematic) |
| First OTA DC gain, with the summer's load | at least 50 dB | 47.7 dB | ss_hot | pending: missed at ss_hot and ss_cold (49.7 dB) |
| First OTA phase margin | at least 55 deg | 83.4 deg | ff_cold | met (CI, schematic) |
| Second OTA phase margin | at least 55 deg | 59.9 deg | ff_cold | met (CI, schematic) |
| Master OTA phase margin | at least 55 deg | 65.4 deg | ff_cold | met (CI of 4ca5858, schematic, on the master's cells) |
| Bias current after a supply ramp, share of typical | 0.5 to 2.0 | 0.65 | ss_cold | met (CI, schematic) |
| OTA output common-mode error after start-up | at most 20 mV | 9.6 mV | ff_cold | met (CI, schematic) |
| DC mean at +0.5 FS, fast mode, four corners | within 2 % FS | +0.22 % FS | tt and ss_hot | met (CI, schematic) |
| DC mean at +0.5 FS, slow mode, four corners | within 2 % FS | +0.22 % FS | ss_cold and ff_cold | met (CI, schematic) |
| DC mean at +0.5 FS with mismatch, fast mode, three samples | within 2 % FS | +0.45 % FS | tt, sample 2 | met (CI, schematic) |
| DC mean at +0.5 FS with mismatch, slow mode, three samples | within 2 % FS | +0.67 % FS | tt, sample 2 | met (CI, schematic) |
| SNDR of the -6 dBFS sine, fast mode, tt | at least 50 dB | 57.5 dB outside CI, earlier circuit | tt | pending: stopped in CI (simulation cost) |
| Fast-mode power, tt | at most 5 mW | 1.94 mW outside CI, earlier circuit | tt | pending: measured by the sine |
| Model agreement and model SNDR | | none | | pending: the model is not built |
| Tuning logic bench, reset test and flow | | none | | pending: not built |

The whole-modulator decks run the search at trtol 1 and the loop from done at trtol 7 (Simulation
cost), and average 128 codes from done + 8. The DC searches found 6, 1, 1 and 12 in fast mode and
6, 1, 2 and 13 in slow mode at tt, ss_hot, ss_cold and ff_cold. rc_tune found 6, 1, 1 or 2 and 13
in both modes.

A two-stage ota1 (a common-source stage after the folded cascode, with Miller compensation) read
74.4 to 82.7 dB over the corners in ota1_ac, but in reset, where the array's switch ties each output
to an input, its common-mode loop drove the held cell into a latch after rc_tune's 5 ns supply ramp,
and rc_tune's slave swung by up to 254 mV at ss_cold while held. It was tried three times and is
not in this landing (`doc/notes/ota.rst`, design failures). The long resistors drawn in series
pieces, with the master's trim measured again on them, left fast mode at +5.42 % at ss_cold after a
wrong decision of the master comparator, so they are not in this landing either
(`doc/notes/tuning.rst`).

The first OTA's DC gain was read as 52.5 dB at ss_hot before `ota1_ac` carried the summer's load.
The summer resets its x1 capacitors to vcm every period, which loads each OTA output with about
160 kOhm at 80 MHz, and with that load the bench agrees with a clocked closed-loop run (48 dB).
No sizing of the cell alone reached 50 dB (`doc/notes/ota.rst`), so the row stays open.

The whole-modulator sine does not fit in CI, so its figures come from the sine_tt deck that
CI's `signoff run` wrote at tt for commit 883941b, run to its end in ngspice outside signoff and
read by `benches/post_codes.py`. That circuit predates the comparator's offset storage, the
strobe that ends with the clock and the master trim of this landing, and its record was read from
done + 64. It is not a sign-off figure, and a run of the present circuit is not yet made.

| Figure, sine_tt at tt, run outside CI | Value |
|---|---|
| Code found by the search, done | 6, at 626.1 ns |
| SNDR of the -6 dBFS sine, 512 codes from done + 64, 2.5 MHz band, Hann window | 57.5 dB (limit 50 dB) |
| Second and third harmonic, with the noise in their five-bin lobes | -60.1 and -60.5 dBc |
| Power from the supply and the references | 1.94 mW (limit 5 mW) |
| CPU | about 98 minutes, beside the CI run |

![Spectrum of the sine_tt run above](doc/plots/sine_tt_spectrum.png)

The plot is made by `make spectrum SINE=folder` (`benches/plot_spectrum.py`) from that run's
folder. An earlier run of the same circuit with a largest step of period/4 read 55.4 dB. It first
read 41.4 dB through a rectangular window, with a flat in-band floor. A modulator's quantization
noise is not periodic in the record, so without a window the jump of the loop state across the
record's ends fills every bin. The SNDR is now taken through a Hann window
(`doc/notes/integration.rst`, sine SNDR read through a rectangular window).

Block figures outside the rows, on the schematic:

| Bench | Corner | Figures | Run |
|---|---|---|---|
| `quantizer_dc` | tt, ss_cold | 16 of 16 DC codes decided; latch decision 2.43 ns (tt) and 3.05 ns (ss_cold) after the rising edge | `signoff sim` |
| `comparator_offset` | tt | seven comparators in five mismatch samples, referred to the summer output at the strobe: largest 8.7 mV, 2.7 mV sigma about each comparator's mean, and a systematic part from +4.9 mV (k = 0) to -4.4 mV (k = 6) whose cause is not traced; brackets up to 4.0 mV wide (`doc/notes/quantizer.rst`) | `signoff sim --samples 5` |
| `master_comparator_offset` | tt (five samples), ss_cold and ff_cold (two each) | master comparator threshold from the divider tap in fast mode, -3.5 to +15.9 mV; the latch's share -3.8 to +14.8 mV against +0.1 to +2.0 mV from the stages ahead of it, through a gain of about 1.5 from the output rise to the latch input; sample 1 gave crossed decisions at every corner, and at one fixed rise at tt it decided 1 and 0 in turn with the latch input unchanged (tuning notes, Master comparator offset) | `signoff sim` at commit fcebf90 |
| `rc_tune_loaded` (rc_tune with the slave loaded like int1) | tt (two samples), ss_hot | time constant that the loop sees, from the input step: fast mode +12.7 to +14.7 % at tt and +21.5 % at ss_hot, against +0.8 to +1.0 % and +2.3 % across R1; slow mode +5.3 to +6.8 % and +9.2 % (`doc/notes/tuning.rst`) | `signoff sim`, before the sign-off run of this landing |
| the block benches at the crossed corners: `ota1_ac`, `ota2_ac`, `master_ac`, `quantizer_dc`, `switches`, `dac_mismatch`, `startup`, `rc_tune` | four crossings, nominal | every row holds but ota1's DC gain at the two hot crossings (46.0 and 47.3 dB); startup's common-mode error up to 16.2 mV (slow MOS, fast passives, 1.08 V, 105 C); rc_tune's tuned error within +-2.2 % in both modes, every search inside its range; the master loop's least margin 62.1 deg (ff_lo_v, on the bench with the master's cells) (`doc/notes/corners.rst`) | `make crossings` on the cells of 0a4face; master_ac by `benches/crossings.py master_ac` at commit 3de766a |
| `reset_hold` | every corner | int1, int2, rc_tune's slave and the master held in reset after a 5 ns ramp: largest differential output 6.7, 16.6, 19.7 and 2.0 mV at tt, ss_hot, ss_cold and ff_cold; the bench stops at ss_hot and ss_cold on its 100 mV check of the held common mode, which settles late after the ramp and the pulls (`doc/notes/ota.rst`, reset) | `signoff sim --samples 0` on these cells |
| `reset_loop` | ff_cold | loop gain in reset through the reset switch: 61.4 deg (int1), 56.9 deg (rc_tune's slave), 55.9 deg (int2); tt, ss_hot and ss_cold stop on the bench's 50 mV check of the held common mode | `signoff sim --samples 0` on these cells |
| `dac_mismatch` | tt | 5.6977 uA a unit, DAC delay 0.57 ns; 1.17 ns with the units in four pieces (commit d1d9c5d, not in these cells) | `signoff sim` |
| `switches` | ss_cold | every switch class within its budget; worst share: summer x2 tracking 4.4 of 14.5 kOhm, DAC PMOS 264 of 350 Ohm, small array bit 3 523 of 845 Ohm, comparator threshold line 3.7 of 9.6 kOhm | `signoff sim` |
| `mode_change` | tt | code 6 after each change; done 48 cycles after reset, 51 after the clock-then-mode change to slow, 99 after the mode-then-clock change to fast (the search at 20 MHz ends on 15 and is retried); mean error 0.00, -0.89 and 0.00 % FS over 32 codes | `signoff sim`, before the DAC latch change |
| `dc_fast_duty55` | ss_cold | code 1, done at 626.13 ns, mean error +0.22 % FS (one code in 128), whole run at trtol 1 in 38 minutes beside other runs; dc_fast at 50 % duty found code 1 and 0.00 % FS there | `signoff sim --corner ss_cold --samples 0` on the cells of commit 6f20b00 |
| `dc_slow_duty45` | tt | code 6, done at 2,501 ns, mean error 0.00 % FS, 1,538 CPU-s | the deck that `signoff sim` wrote at commit 874f48f, run to its end in ngspice after its `signoff sim` run timed out at low priority beside the sign-off run |

## Simulation cost

Device evaluation of the PSP transistors through OSDI is most of the CPU of a whole-modulator run,
so the cost of a clock period is the MOS count times the Newton iterations of the period. The
circuit has 995 MOS (1,311 before the shared decoder, the leaner DAC latches and strobe lines, and
the removal of the unused preamplifier phases). The whole-modulator decks keep ngspice's default
truncation tolerances, KLU and reltol 2e-3. The search runs at the trtol of 1 that the XSPICE pins
of `tune_sar` force, and the DC decks and the sine run the loop from done at trtol 7, with a comb
of forced time points after each clock edge (`doc/notes/integration.rst`, loop from done at
trtol 7, and CI time). At tt in fast mode that setting gave the same code, done time and mean as
trtol 1 at about 30 % fewer Newton iterations after done; dc_fast_trtol1 and dc_slow_trtol1 keep
the references, and the comparison at the other corners and samples is still owed.

One clock period in steady state, with the code held at 6 (`ovr`) and +0.5 FS in, run in ngspice
on the deck that `signoff sim` writes, beside 8 to 12 other runs on this 8-core machine (same
circuit, measured before this landing):

| Mode | Periods timed | Accepted time points a period | Newton iterations a period | CPU a period |
|---|---|---|---|---|
| fast, 80 MHz | 24 | 210 | 1,111 | 9.2 s |
| slow, 20 MHz | 16 | 235 | 1,285 | 10.4 s |

The CPU of an iteration grows with the machine's load and differs between machines (about 12.4 to
13.8 ms a Newton iteration of the whole modulator here, beside other runs), so the iteration count
is the better measure of the circuit. In dc_fast at tt of the CI run below, the search took 60,573
Newton iterations and 623 s up to done (626 ns, 50.1 periods, about 12.4 s a period at trtol 1), and
the 142 periods after done at trtol 7 took the other 1,070 s of its 1,693 s (about 7.5 s a period).

The clean-clone `.ci/run` of commit 3e16683 on this machine (empty HOME, `/usr/bin/time -v bash
.ci/run`) took 1:25:50 and 587 CPU-minutes (user 35,173 s, system 73 s), and ended SIGNOFF OPEN
with exit 0. The same cells and row benches took 1:31:10 and 627 CPU-minutes in the clean-clone
run of commit 02c5d81, so the state of the machine moves these figures by several percent.
The clean-clone run of commit f122d56, which changed only this README, took 50:59 and
342 CPU-minutes (user 20,453 s, system 40 s) with every row figure unchanged, so the machine's
state can move them by more than 40 %. The clean-clone run of commit e070669, which changed no cell or
row bench, took 50:51 and 353 CPU-minutes (user 21,157 s, system 44 s), with 67 tests passed and
every row figure equal to f122d56's. The clean-clone run of commit 4ca5858, whose master_ac carries
the master's cells, took 47:17 and 327 CPU-minutes (user 19,602 s, system 40 s), with 67 tests
passed, SIGNOFF OPEN and exit 0. The clean-clone run of commit 6ce5254 took 1:48:36 and 719 CPU-minutes,
and that of a2551de 125 minutes and 848. The submission of commit fb6b428, whose rows and row benches were those of
9b2d1fe (passed by CI in 5,931 s), did not finish inside CI's 7,200 s, so CI's machines differ by
at least a fifth. The runs of 3e16683, one job a core, took these wall times:

| Bench | Runs | Periods | Time of one run |
|---|---|---|---|
| ota1_ac, ota2_ac | 4 corners each | | under 1 minute |
| master_ac | 4 corners | | 37 s to 118 s in the CI run of 4ca5858, on the master's cells (35 s to 106 s alone in `signoff sim`) |
| startup | 4 corners | | 7.6 to 7.9 minutes (about 14 with the common-mode step, which moved to `cm_step`) |
| rc_tune | 4 corners x 2 samples | a search and a slave run in each mode; the search stops at done | 17.5 to 19.6 minutes |
| dc_fast | 4 corners and 3 samples at tt | 192, of which 50 up to done at trtol 1 | 27 to 29 minutes (capped at 75) |
| dc_slow | 4 corners and 3 samples at tt | 192, of which 50 up to done at trtol 1 | 29 to 30.5 minutes (capped at 75) |
| sine_tt | tt | 592 | stopped at 2 minutes |

That is inside the 100 minutes aimed at on this machine, but three times the 200 CPU-minutes
aimed at, so it would not finish on a 2-core machine (`sim_cost` in the pending list). The 14 DC
runs are about two thirds of it, and signoff starts them after rc_tune, in the order of the locked rows. A
24-cycle settle wait with the comb after rising edges only cut a DC run by about a fifth, but
dc_fast at ff_cold stopped in the loop in the CI run of commit 6c9e31e, so this landing keeps the
32-cycle wait and the comb after both edges, whose trajectories CI has run through
(`doc/notes/integration.rst`, CI time).

## Use

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the tuning logic and runs the typical fast-mode DC input on transistors (about 30 CPU-minutes), printing the search's code and the DC mean |
| `make check` | builds everything, runs the unit tests, prints the open items and runs `signoff run` on every configuration in `signoff/` |

Other targets: `make spectrum SINE=folder` plots the spectrum of a sine_tt record that ran to its
end; `make loop` prints, for each mode, the stable amplitude at both ends of its delay range and
the peak SQNR of the summer's present weights and of the mode's own design (`doc/notes/loop.rst`);
`make crossings` runs each block's shortest bench at the four crossed corners
(`doc/notes/corners.rst`); `make test` runs the unit tests alone.

The project needs the sign-off command `signoff` on the PATH. It runs the benches at the corners
of the specification and holds each figure to its limit. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The tools are those of the machine image: ngspice 45 with the kit's OSDI models, xschem, Verilator
(through ngspice's `vlnggen` and `d_cosim`), and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run`
installs the Debian and PyPI packages that the project uses (make, patch, numpy, matplotlib, pytest)
and calls `make check`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, with the reasons for the sizes beside the devices |
| `spice/` | the SPICE levels above the leaves: `integ1`, `integ2`, `quantizer`, `dac`, `master` and the top `scribetune` |
| `rtl/` | `tune_sar`, the search logic, in SystemVerilog |
| `benches/` | ngspice decks, the trim-search command bench and the post scripts |
| `scribetune/` | measurement code (spectrum and SNDR, DC mean, RC error) and the loop design |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and design failures |
