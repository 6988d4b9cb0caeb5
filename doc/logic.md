# Trim logic (trim_ctrl)

`rtl/trim_ctrl.sv` drives the macro's six trim pins from the PHY's 125 MHz clock. From reset it
simply passes the production code on `pin_code` to the DAC (pin mode), so a tester or fuses can set
and step it. When `cal_start` rises, it takes over and runs the production trim search on chip with
an auto-zeroed integrating comparator on Vout. That result then stays on the pins until reset or the
next `cal_start`. The trim pins stay pins of the macro, so either route can be used on a part.

## Ports

| Port | Dir | Description |
|---|---|---|
| clk | in | 125 MHz PHY clock |
| rst_n | in | reset, asserted asynchronously, released on the second clock edge by an internal synchroniser |
| pin_code[5:0] | in | production code, sign-magnitude (bit 5 the sign), asynchronous |
| cal_start | in | a rising edge starts a calibration; asynchronous, synchronised in two flops |
| cmp | in | the comparator's decision, 1 when outp > outn; synchronised in two flops |
| cmp_az | out | comparator auto-zero: offset storage refreshed, integrator held in reset |
| cmp_strobe | out | comparator latch strobe, one cycle |
| code[5:0] | out | to trim5..trim0, straight from a register |
| park | out | asks the PHY to hold x and y at common mode |
| cal_busy | out | a calibration is running |
| cal_done | out | the last calibration finished; cleared by reset or the next cal_start |

Every output comes from a flop, so no decoding glitch reaches the DAC or the comparator.

## Operation

In pin mode `code` follows `pin_code` within four cycles of a move. The pins are synchronised bit by
bit, so the logic only takes a value once two samples in a row agree. A sample that tears across a
change (15 to 16, say) never reaches the DAC.

The macro's own output noise at rest is 21 to 35 nV/√Hz from 10 kHz to 10 MHz, about 2 to 3 LSB rms
over a wide band. A single look at Vout cannot resolve a trim step, so the comparator integrates Vout
for several microseconds before every decision, and one strobe a bit follows that window. A
calibration runs these steps:

| Step | Outputs | Cycles | Reason |
|---|---|---|---|
| acquisition | park = 1, cal_busy = 1, code = 0, cmp_az = 1 | NAZ = 640 | the comparator resets its offset storage directly, then slowly, and its copiers take the integrator's offset current; the park and the step to code 0 settle |
| integration | cmp_az = 0 | NI = 640 | the comparator averages Vout's noise; code and park stay put |
| strobe | cmp_strobe = 1 | 1 | the latch decides on the rising edge |
| decision | | ND = 2 | cmp passes its two-flop synchroniser, then it is read |
| next trial | code = next trial, cmp_az = 1 | NS = 19 | the DAC settles; the comparator refreshes its offset storage and resets its integrator |

The first decision, at code 0, gives the sign. Since cmp = 1 means Vout > 0, it needs a negative
code, so bit 5 takes cmp and bit 4 is set. Bits 4 down to 0 then each get the auto-zero,
integration, strobe and decision. A bit is kept if cmp still shows the first sign, and cleared
otherwise, and the next bit down is set in the same cycle. After bit 0, park and cal_busy drop and
cal_done rises. A whole calibration is NAZ + NI + 1 + ND for the sign and NS + NI + 1 + ND for each
of the five bits, 4593 cycles (36.7 µs).

As an example, take Vout = +1.9 LSB at code 0. The sign decision sees cmp = 1, so the trials are
negative: -16, -8, -4 and -2 all leave Vout below zero and are dropped, -1 leaves +0.9 LSB and is
kept. The result is code -1 (100001), one step short of crossing zero on the side it started, as
the production search in `diasquare/trim.py` gives.

Special cases:

- A `cal_start` during a calibration starts it again from the acquisition.
- After a calibration `pin_code` is ignored until reset, so the result cannot be overwritten by a
  pin that moves later. Only reset brings back pin mode.
- Reset in the middle of a calibration clears every output at once (code 000000, park 0) and the
  logic comes back up in pin mode.
- Codes are compared by value, so 100000 and 000000 are both zero. A small positive offset leaves
  100000 in the register (sign set, no magnitude bit kept), which is the same DAC setting.

## Timing contract with the comparator

The comparator is an auto-zeroed integrating comparator (`cmp`), enabled by cal_busy. The logic and
the comparator agree on the following, in clock cycles:

| Phase | cmp_az | Requirement |
|---|---|---|
| acquisition | high | at least NAZ cycles from cal_start to the first integration |
| auto-zero | high | at least NS cycles after the code last changed, and never under 8, the comparator's least reset of its integrator |
| integration | low | exactly NI cycles, with code and park unchanged |
| strobe | low | cmp_strobe high for one cycle; its rising edge decides |
| read | low | cmp is read ND = 2 cycles after the strobe's cycle, and the next trial code is set with az high again in the same cycle |

The comparator holds its decision from the strobe until the next one. The logic never looks at cmp
outside the decision step, so what the comparator shows during az does not matter.

## The counts

The four counts are localparams in `rtl/trim_ctrl.sv`, each a one-line change. The counter is
$clog2(longest count + 1) bits wide (10 bits for 640), so a longer NAZ or NI only widens it. The end of a count is registered, so a wider counter adds to the count's own path and not to
the code logic's.

NAZ = 640 (5.12 µs) follows from the comparator's offset storage (doc/blocks/cmp.md): it is reset
directly for about 0.45 µs after cal_busy rises and then refined through a 1.2 µs time constant, so
the direct sample's noise has almost four time constants to fade before the first decision. NI =
640 (5.12 µs) comes from the decision noise below, where a longer window buys little.

NS counts cycles and must cover four times the slowest corner's settling of a code step to a
quarter LSB. The decision now comes at the end of the integration, so NS no longer carries the
comparator's decision time, but it must reach the comparator's 8-cycle auto-zero. We measured the
settling with the block bench `benches/blocks/dac_settle.sp` (the whole macro with the extracted
core, the trim pins on PWL sources with 200 ps edges, every step held for 1 µs), run as
`signoff sim signoff/diasquare.toml dac_settle -j 2` on the circuit of commit c1047da:

| Corner | LSB (µV) | 16 to 0 (ns) | 31 to 0 (ns) | worst (ns) |
|---|---|---|---|---|
| tt | 122.3 | 19.9 | 23.3 | 23.3 |
| ss_cold | 183.1 | 15.8 | 19.9 | 19.9 |
| ss_hot | 111.5 | 30.5 | 34.1 | 34.1 |
| ff_hot | 76.4 | 27.6 | 30.0 | 30.0 |
| sf_cold | 163.4 | 14.9 | 18.8 | 18.8 |

The steps towards zero are the slow ones. Steps away from zero (0 to 16, 0 to -16) settle in 6 to
10 ns, and the major carry 15 to 16 in 4 to 12 ns. After the fast part (a time constant near 4.6 ns)
the output keeps a slow tail, about 0.4 LSB at 20 ns and 0.08 LSB at 100 ns after the 31 to 0 step
at ss_hot. The hot corners are the slow ones, because their LSB is smaller in volts and the
quarter-LSB band falls into that tail. The figure also depends on where the final level is read:
with 500 ns a step ss_hot gave 33.2 ns, and a 2 µs run of the 31 to 0 step alone gave 34.5 ns. With
the bandgap DAC (commit b0e07ad) the 31 to 0 step at ss_hot settles in 35.0 ns (`signoff sim
signoff/diasquare.toml dac_settle --corner ss_hot`, extracted core).

So four times 35.0 ns is 140 ns, at least 18 cycles, and NS stays at 19 cycles (152 ns), which
keeps 12 ns over that and is more than twice the comparator's 8 cycles. The acquisition covers the
park and the step to code 0 as well, since NAZ is far longer than NS.

## Decision noise

Every decision averages Vout over NI cycles and compares the average with the correction that the
auto-zero stored. Its noise, referred to the comparator's input, has four parts: the macro's own
output noise at rest averaged over the window, the comparator's own noise in the window and in the
stored correction, the storage's kT/C, and the current copiers' sample. ngspice's devices are silent
in transient, so this is an estimate from .noise. `make decision-noise` runs the macro's output at
rest (`benches/blocks/rest_noise.sp`) and the comparator's input-referred density and stored samples
(`benches/blocks/cmp_noise.sp`) at the five corners, and `benches/decision_noise.py` (with
`diasquare/decision.py`) combines them, each as a unit-gain kernel on its density: a boxcar over the
window, an exponential over the storage's 1.2 µs. Noise slower than a calibration (36.7 µs) is the
same in the correction and in every decision, so the integrals start at 27 kHz. Above that the
correction and the decision are taken as independent, which overstates the comparator's part.

| corner | macro (µV) | comparator (µV) | storage kT/C (µV) | copiers (µV) | total (µV) | step (µV) | total / step |
|---|---|---|---|---|---|---|---|
| tt | 7.61 | 14.92 | 3.72 | 0.35 | 17.16 | 147.4 | 0.116 |
| ss_cold | 9.32 | 14.25 | 3.92 | 0.35 | 17.48 | 205.7 | 0.085 |
| ss_hot | 8.30 | 17.31 | 6.24 | 0.54 | 20.19 | 111.6 | 0.181 |
| ff_hot | 5.77 | 17.50 | 4.92 | 0.52 | 19.08 | 95.4 | 0.200 |
| sf_cold | 8.95 | 13.67 | 3.51 | 0.31 | 16.71 | 201.0 | 0.083 |

Runs: the cmp_noise bench at commit 73ddca6 and rest_noise at 73ddca6's macro (the same macro), both by
`signoff sim signoff/diasquare.toml rest_noise cmp_noise`, combined by `python3 benches/decision_noise.py`;
schematic comparator, extracted core. The step is 0.43 % FS of the corner's own FS at its own supply
and temperature.

The aim was a tenth of a step. It is met at the cold corners and missed at tt (0.116) and at the hot
corners, where the comparator's own noise, in its stored correction above all, leads. A longer window
does not close it: on the second cut's figures NI = 960 gave 0.140 and 0.176 at ss_hot and ff_hot,
and NI = 1280 gave 0.132 and 0.168. The levers are a quieter first stage (its input switches and pair
are held to 10 fF of input capacitance, and the coarse offset loop that keeps the second stage in
range adds its own noise), more gain ahead of the storage, and a larger storage capacitor. The three
attempts are in doc/failures.md (entries 56 to 58, and 59 for the coarse loop's cost), and
signoff/pending lists the aim as decision_noise.

The residual after a calibration is at most the largest step at the corner's own conditions, plus
the comparator's residual offset, plus three sigma of the decision noise:

| corner | step (% FS) | offset (% FS) | 3 sigma (% FS) | sum (% FS) |
|---|---|---|---|---|
| tt | 0.477 | 0.022 | 0.150 | 0.65 |
| ss_cold | 0.477 | 0.082 | 0.110 | 0.67 |
| ss_hot | 0.477 | 0.057 | 0.234 | 0.77 |
| ff_hot | 0.477 | 0.074 | 0.258 | 0.81 |
| sf_cold | 0.477 | 0.020 | 0.107 | 0.60 |

The offset is cmp_offset's mean + 3 sigma (doc/blocks/cmp.md) and the step the largest of the trim
runs. The budget closes against selfcal_offset's 0.75 % FS at tt and the cold corners and not at the
hot ones, where a calibration still ends within 0.75 % FS on most seeds, but not by construction.

## CPU budget of the closed loop

The closed-loop bench `selfcal` simulates one whole calibration: 4593 cycles (36.7 µs) plus a few
cycles around it, on the whole macro with its comparator, the kit's buffers on every logic pin, the
125 MHz clock with 200 ps edges and the noise record. The clock's edges set the time step (about 2500
accepted points a simulated µs), and two runs at tt cost 20 and 23 CPU-seconds a simulated µs (737 s
and 853 s for 36.9 µs, `signoff sim signoff/diasquare.toml selfcal --corner tt` at 73e7217, extracted
core), so a calibration costs about 13 CPU-minutes, with its output-resistance, noise-check, residual
and search runs adding under a minute.

CI's other work was about 140 CPU-minutes before this step (1296 s on 8 cores, shared with another
job), and the comparator's offset row adds 150 runs of about 11 s (28 CPU-minutes). Five corners of
closed loop would add 65 CPU-minutes, about 29 minutes of CI on 8 cores with no slack for the
schedule, and a run is 13 minutes long on one core by itself. Three corners (tt, ss_cold, ff_hot)
add 40 CPU-minutes, about 26 minutes in all, so CI runs those three, once each. signoff's rows take
two mismatch samples or none, so CI runs the nominal circuit with a fixed offset of about one
untrimmed sigma forced at the outputs (1.05 mV at tt, -1.60 mV at ss_cold, 0.70 mV at ff_hot), which
the production search in the same bench sees too. `make selfcal` runs 30 mismatch seeds at tt and
ff_hot outside CI, about 13 CPU-hours. At 9676c22 it took 2 h 52 min, five runs at a time on 8
cores shared with the sign-off runs: 577 to 969 CPU-seconds of transient a calibration, 680 on
average at tt and 755 at ff_hot.

## Testbench

The command bench `logic` (`python3 benches/logic/logic_bench.py`, `make logic`) writes 600 seeded
cases, runs `benches/logic/trim_ctrl_tb.sv` in Icarus (`iverilog -g2012`) and prints its counts. Each
case is a DAC transfer from the model's equation, Vout(code) = offset + D(code) with
`diasquare.model.dac`:

- full scale 22 to 48 mV and an LSB of 0.32 to 0.40 % FS, the corners' spread,
- bit weights of 2^b ± 0.4 LSB each, redrawn until every adjacent step of the 63 codes lies between
  0 and 0.5 % FS (the trim_monotonic and trim_step rows),
- an offset uniform over 1.3 times the trim range either way (one case in ten within 1.5 LSB of
  zero),
- a comparator offset uniform within ±0.3 LSB, added to the table,
- a corner drawn from the five, whose decision noise (`DECISION_NOISE_LSB` in the bench, the table
  above in steps: 0.069 to 0.176) sets the sigma of six Gaussian draws, one for each decision.

The expected code is what `diasquare.trim.search` picks on the same table without noise. The table
is written in integer nV, so the bench and the search use exactly the same numbers.

The bench's comparator decides on the table at the present code plus that decision's noise draw,
but only if, at the strobe, az was high for at least 8 cycles up to its last release, the code and
park had been steady for 35.0 ns before that release and have not moved since, and az has been low
for at least NI_BENCH = 640 cycles (the integration that the noise figure assumes). Otherwise the
latch output is random. A strobe during az or with park low, and a seventh decision after the sign
decision, each count as a failure. The latch output is random for 3 ns after the strobe and during
az. The noise draw is picked by the trial's place in the search, which its code gives (code 0 for
the sign, then the lowest magnitude bit set), so a restart at any point keeps the draws in line with
the search's.

### Noise moves

Noise can flip a decision whose trial Vout lies near zero, so a calibration may end one code from
the noiseless search. The bench allows exactly this and counts it as noise_moves. Every other
difference is a failure.

For two adjacent codes on one side of zero, with magnitudes m and m + 1, the decision that separates
them is the one on the highest bit in which m and m + 1 differ. At that decision the bits above are
those of m, so the trial is exactly the code of magnitude m + 1, and the search keeps or drops it by
the sign of its Vout. That holds for both signs. Zero enters through both signs, since 100000 and
000000 are the same value: 0 and ±1 are separated by the trial at ±1, whether the sign decision
went one way or the other. So the rule is:

A result away from the expected code is a noise move if every code from the one to the other, but
the one nearest zero, has a table Vout within 4 sigma of that case's decision noise of zero. For two
adjacent codes that is the separating trial alone; where a step is smaller than 4 sigma, a flip can
carry the result further, across codes that all lie inside the noise band.

Case 91 of the committed seed shows it on bit 0. Its LSB is 84.8 µV and sigma 0.1 LSB. Vout is
-17.0 LSB at code 0, so the trials are positive, and the noiseless search keeps 16 and then 17,
where Vout is -0.082 LSB. Its last noise draw is +0.166 LSB, so the comparator saw +0.085 LSB at 17,
dropped it and ended at 16. The separating trial is 17, and 0.082 LSB is within 0.4 LSB, so this is
a noise move. Case 487 crosses zero: Vout is +1.36 LSB at code 0 and +0.124 LSB at -1, so the
noiseless search ends at -1 (100001). A draw of -0.148 LSB at -1 drops the bit and leaves 100000,
which is zero. The separating trial is -1, within 0.4 LSB of zero, so this is a noise move too. Had
Vout been -0.6 LSB at 17 in the first case, ending at 16 would have been a failure.

With the hot corners' noise (0.155 and 0.176 of a step) a result two codes away does occur, and the
rule accepts it only where both codes lie inside the band.

### Cases and figures

| Case | Count | Sequence |
|---|---|---|
| plain | 240 | cal_start, compare at cal_done, then move pin_code and check that the result holds |
| restart | 180 | cal_start, a second cal_start 0 to 105 % of a calibration later, compare |
| reset | 180 | cal_start, rst_n asserted 0 to 105 % of a calibration later between clock edges, check that every output clears at once and that pin mode is back (two pin codes), then calibrate and compare |

The length of a calibration is taken from the first plain case, and every plain or post-reset
calibration must take the same number of cycles. Before the first calibration the bench steps
pin_code through both zeros, both signs and a carry. Every case also moves pin_code while the
calibration runs. cal_start pulses are 2 to 4 cycles wide and placed between clock edges.

The same run is the reset test. From the first assertion of rst_n, each of the six outputs is
checked on its own for x or z at every falling clock edge. They are checked one by one because
Icarus 13's `$isunknown` on a concatenation is wrong. The bench stops with an error if the case
file is missing or short, and the harness checks that it compared exactly the 600 cases it wrote.

| Figure | Result | Row |
|---|---|---|
| failures | 0 | logic_bench, at most 0 |
| cases | 600 | logic_cases, at least 500 |
| noise_moves | 52 | |
| reset_unknown | 0 | logic_reset, at most 0 |
| reset_cycles | 3 641 736 | logic_reset_cycles, at least 50 |
| calibration_cycles | 4593 | |

Run: `signoff sim signoff/diasquare.toml logic` at commit 73ddca6 (model), about 30 s.

The logic fault `tests/faults/trim_ctrl_wait_short.patch` sets NS = 2, the wait that the 16-code
step at ss_cold alone would suggest (15.8 ns) with no margin. It is short of both the DAC's 35.0 ns
and the comparator's 8 cycles of az, and on the same cases it gives 562 failures, so the logic_bench
row catches it (the bench's own command on a patched copy of commit 197df30). At commit 65e6b3d
NS = 7 still failed 576 cases and NS = 8 passed: the comparator's auto-zero, not the DAC's settling
(5 cycles), sets the least wait that the bench accepts, and the margin above it is the design's.

## Flow

`flow/run.sh` runs the kit's stock OpenROAD flow (ORFS for sky130hd, under `$FLOW_HOME`) with
`flow/config.mk` and `flow/constraint.sdc`, and `flow/flow_bench.py` reads the figures from the
flow's own reports. `make flow` runs it as the command bench `flow`.

| Setting | Value |
|---|---|
| front end | Yosys with read_slang |
| corners | slow (ss_n40C_1v60) and fast (ff_n40C_1v95), timed together |
| clock | 8 ns, 0.1 ns uncertainty |
| inputs and outputs | 1.6 ns (a fifth of the period) against clk |
| derate | 0.95 early, 1.05 late, at both corners |
| slack margins | 0.1 ns setup and 0.15 ns hold in repair |
| die | 80 × 80 µm, core 60 × 60 µm |

Hold is repaired last on global routing's parasitics, and detailed routing then takes some tens of
ps off. With a hold margin of 0.1 ns the reset's removal check came out at 0.092 ns after routing
(0.112 at global routing; `signoff sim signoff/diasquare.toml flow` at commit 0f105cf), so repair
now aims at 0.15 ns.

Two hooks are added. conb_1 (the reset synchroniser's tie-high) gets a site of padding on each side
before every step that legalises, because it breaks npc.2 next to some cells and the padding does
not survive from one step to the next. After detailed routing a short script counts the signal
nets without a wire, because the flow itself only stops on an unrouted design without giving a
count.

| Figure | Result | Read from |
|---|---|---|
| violations | 0 | routing DRC (5_2_route.json, checked against 5_route_drc.rpt) + antenna nets (last check_antennas) + unrouted nets |
| setup slack | 0.828 ns | 6_report.json, worst over both corners (count_q to expired_q, slow corner) |
| hold slack | 0.149 ns | 6_report.json, worst over both corners (start_sync_q to start_last_q, fast corner) |
| clock | 8 ns | 6_final.sdc |
| derate | 5 % | 6_final.sdc |
| cells | 304 | 6_report.json, tap cells included, fill cells not |
| area | 2887 µm² | 6_report.json, standard cells |

Run: `signoff sim signoff/diasquare.toml flow` at commit 65e6b3d, 1 min 43 s on 2 cores.

The worst setup path is the 10-bit count's decrement, a ripple of half adders (about 0.44 ns each
at the slow corner), into the registered end of the count. NAZ or NI above 1023 cycles adds one
more half adder, so we expect about 0.4 ns to spare there. That count was not run through the flow.
