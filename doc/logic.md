# Trim logic (trim_ctrl)

`rtl/trim_ctrl.sv` drives the macro's six trim pins from the PHY's 125 MHz clock. From reset it
simply passes the production code on `pin_code` to the DAC (pin mode), so a tester or fuses can set
and step it. When `cal_start` rises, it takes over and runs the production trim search on chip with
a clocked comparator on Vout. That result then stays on the pins until reset or the next
`cal_start`. The trim pins stay pins of the macro, so either route can be used on a part.

## Ports

| Port | Dir | Description |
|---|---|---|
| clk | in | 125 MHz PHY clock |
| rst_n | in | reset, asserted asynchronously, released on the second clock edge by an internal synchroniser |
| pin_code[5:0] | in | production code, sign-magnitude (bit 5 the sign), asynchronous |
| cal_start | in | a rising edge starts a calibration; asynchronous, synchronised in two flops |
| cmp | in | the comparator's decision, 1 when outp > outn; synchronised in two flops |
| cmp_az | out | comparator auto-zero phase |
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

A calibration runs these steps:

| Step | Outputs | Cycles |
|---|---|---|
| start | park = 1, cal_busy = 1, code = 0 | 1 |
| auto-zero | cmp_az = 1 | NAZ = 19 |
| settle | | NS = 19 |
| strobe | cmp_strobe = 1 | 1 |
| decide | wait for the cmp synchroniser, then read cmp | 2 |

The first decision gives the sign. Since cmp = 1 means Vout > 0, it needs a negative code, so bit 5
takes cmp and bit 4 is set. Bits 4 down to 0 then each get settle, strobe and decide. A bit is kept
if cmp still shows the first sign, and cleared otherwise, and the next bit down is set in the same
cycle. After bit 0, park and cal_busy drop and cal_done rises. A whole calibration is 151 cycles
(1.21 µs), six decisions of 22 cycles and the auto-zero.

As an example, take Vout = +1.9 LSB at code 0. The sign decision sees cmp = 1, so the trials are
negative: -16, -8, -4 and -2 all leave Vout below zero and are dropped, -1 leaves +0.9 LSB and is
kept. The result is code -1 (100001), one step short of crossing zero on the side it started, as
the production search in `diasquare/trim.py` gives.

Special cases:

- A `cal_start` during a calibration starts it again from the auto-zero.
- After a calibration `pin_code` is ignored until reset, so the result cannot be overwritten by a
  pin that moves later. Only reset brings back pin mode.
- Reset in the middle of a calibration clears every output at once (code 000000, park 0) and the
  logic comes back up in pin mode.
- Codes are compared by value, so 100000 and 000000 are both zero. A small positive offset leaves
  100000 in the register (sign set, no magnitude bit kept), which is the same DAC setting.

## The wait NS

NS counts cycles and must cover four times the slowest corner's settling of a code step to a
quarter LSB, plus the comparator's decision time. We measured the settling with the block bench
`benches/blocks/dac_settle.sp` (the whole macro with the extracted core, the trim pins on PWL
sources with 200 ps edges, every step held for 1 µs), run as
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
the output keeps a slow tail, about 0.4 LSB at 20 ns and 0.08 LSB at 100 ns after the 31 to 0 step at ss_hot. The hot corners
are the slow ones, because their LSB is smaller in volts and the quarter-LSB band falls into that
tail. ss_cold, which the plan assumed to be the slowest, is one of the fastest. The figure also
depends on where the final level is read: with 500 ns a step ss_hot gave 33.2 ns, and a 2 µs run of
the 31 to 0 step alone gave 34.5 ns.

So NS = ceil((4 × 34.1 + 8) / 8) = 19 cycles (152 ns), which also covers the 34.5 ns figure. With
the bandgap DAC (commit b0e07ad) the 31 to 0 step at ss_hot settles in 35.0 ns (`signoff sim
signoff/diasquare.toml dac_settle --corner ss_hot`, extracted core), and 4 × 35.0 + 8 = 148 ns still
fits in the 19 cycles. The bench's comparator now waits 35.0 ns, which is still 5 cycles. The
8 ns is the budget for the comparator's decision (preamplifier and latch), one cycle. The auto-zero
gets the same 19 cycles, and they also cover the park of the inputs and the step to code 0. After the
strobe the latch must resolve within its own cycle, and two more cycles pass through the cmp
synchroniser before it is read.

The comparator itself is not designed yet. It must decide within that budget and have an input
offset under half an LSB wherever the chip calibrates (about 36 µV at ff_hot and 100 C), which is
why it is auto-zeroed.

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
- a comparator offset uniform within half an LSB, and Gaussian comparator noise of 0.1 LSB, one draw
  for each of the six decisions.

The expected code is what `diasquare.trim.search` picks on the same table with the same noise
draws. The table is written in integer nV, so the bench and the search add exactly the same
numbers.

The bench's comparator takes Vout from the table at the present code plus that decision's noise,
but only once 35.0 ns (5 cycles) have passed since the last code step or park. A strobe before that
decides at random, as does a seventh decision in one calibration, which also counts as a failure. The latch output is random for 3 ns after the
strobe and during the auto-zero. So a wait that is too short for the DAC fails the bench, which is
what the logic fault tests.

| Case | Count | Sequence |
|---|---|---|
| plain | 240 | cal_start, compare at cal_done, then move pin_code and check that the result holds |
| restart | 180 | cal_start, a second cal_start 0 to 169 cycles later, compare |
| reset | 180 | cal_start, rst_n asserted 0 to 169 cycles later between clock edges, check that every output clears at once and that pin mode is back (two pin codes), then calibrate and compare |

Before the first calibration the bench steps pin_code through both zeros, both signs and a carry.
Every case also moves pin_code while the calibration runs. cal_start pulses are 2 to 4 cycles wide
and placed between clock edges.

The same run is the reset test. From the first assertion of rst_n, each of the six outputs is
checked on its own for x or z at every falling clock edge. They are checked one by one because
Icarus 13's `$isunknown` on a concatenation is wrong. The bench stops with an error if the case
file is missing or short, and the harness checks that it compared exactly the 600 cases it wrote.

| Figure | Result | Row |
|---|---|---|
| failures | 0 | logic_bench, at most 0 |
| cases | 600 | logic_cases, at least 500 |
| reset_unknown | 0 | logic_reset, at most 0 |
| reset_cycles | 131 825 | logic_reset_cycles, at least 50 |

Run: `signoff sim signoff/diasquare.toml logic` at commit e488c33, about 2 s.

The logic fault `tests/faults/trim_ctrl_wait_short.patch` sets NS = 2, the wait that the 16-code
step at ss_cold alone would suggest (15.8 ns) with no margin. On the same cases it gives 586
failures, so the logic_bench row catches it. NS = 4 (32 ns) still fails 583 cases, and NS = 5, the
bench's own settling time, passes, so the margin above that is the design's.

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
| slack margins | 0.1 ns setup and hold in repair |
| die | 80 × 80 µm, core 60 × 60 µm |

Two hooks are added. conb_1 (the reset synchroniser's tie-high) gets a site of padding on each side
before every step that legalises, because it breaks npc.2 next to some cells and the padding does
not survive from one step to the next. After detailed routing a short script counts the signal
nets without a wire, because the flow itself only stops on an unrouted design without giving a
count.

| Figure | Result | Read from |
|---|---|---|
| violations | 0 | routing DRC (5_2_route.json, checked against 5_route_drc.rpt) + antenna nets (last check_antennas) + unrouted nets |
| setup slack | 2.458 ns | 6_report.json, worst over both corners (count_q, slow corner) |
| hold slack | 0.086 ns | 6_report.json, worst over both corners (reset removal, fast corner) |
| clock | 8 ns | 6_final.sdc |
| derate | 5 % | 6_final.sdc |
| cells | 241 | 6_report.json, tap cells included, fill cells not |
| area | 2392 µm² | 6_report.json, standard cells |

Run: `make flow` at commit e488c33, 1 min 26 s on 2 cores.
