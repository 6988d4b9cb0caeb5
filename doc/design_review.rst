Design review
=============

The plan went through five reviews: R1 to R11 before the first cut, R12 to R19 (with the case
on the transconductors' swing) after it, a third from R20 on, on the drawn core and the plan of
the model and the logic, a fourth from R27 on, on the plan beyond the specification (margin,
the comparator and the self-calibration), and a fifth from R32 on, on the margin landing and the
plan of the drawn blocks, the top level and power-down. Each finding below has its failing case, its severity,
the fix or the reason for none, the test or run that covers it, and the result now.

Unless a row says otherwise, "CI" is the run of ``.ci/run`` on a clean clone with an empty HOME at
commit 22c59fc (``signoff run`` on signoff/core.toml and signoff/diasquare.toml, SIGNOFF PASS and
SIGNOFF OPEN) for R1 to R19, and at commit 4bc5837 (801 s, SIGNOFF PASS for both) for R20 to R26. In that run the core is its extracted layout and the bias, load and trim DAC are
schematics. "Schematic" figures are from ``signoff sim signoff/diasquare.toml <benches> --schematic``
at the same circuit. Severity: high (a binding row or the function fails), medium (a margin or a
check is missing), low (a stretch row or cost only).

.. list-table::
   :header-rows: 1
   :widths: 8 22 6 24 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result now
   * - R1
     - Squarer stack with no room at 1.62 V, -20 C: pfet_01v8 loads need 1.2 V of Vsg
     - high
     - pfet_01v8_lvt loads, squarer bodies on their own source in deep n-well pockets, squarer tails
       allowed into triode
     - headroom bench, project row ``headroom`` (tt, ss_cold, sf_cold)
     - CI: least Vds - Vdsat 105.9 mV (tt), 70.1 (ss_cold), 57.2 (sf_cold); met. Crossings: 67.6 mV
       or more
   * - R2
     - The skew corner pointed the wrong way (the kit's fs is slow N, fast P)
     - high
     - locked corner sf_cold (fast N, slow P)
     - headroom bench prints the loads' Vsg
     - CI: load Vsg 913 mV at sf_cold against 862 mV at ss_cold; sf_cold is the tighter corner
   * - R3
     - The a/b pole sits near the output pole, so the bandwidth falls under 100 MHz at ss_hot
     - high
     - transconductor current 140 uA a tail, RL lowered; the ac bench prints the a/b pole
     - row ``bandwidth``; ac bench ``ab_pole_mhz``
     - CI: a/b pole 125.9 (ff_hot) to 150.9 MHz; bandwidth see R12
   * - R4
     - The common-mode tap for M3 is either heavy or slow, and the response steps above its pole
     - medium
     - 2 x 20 kOhm tap with 4.2 pF MIM on cm; the bandwidth is taken 3 dB below the plateau; the
       model is to carry the step
     - ac bench ``peak_db``
     - CI: step of 2.6 to 4.0 dB; the model's step is not built (pending ``model``)
   * - R5
     - Untrimmed offset budget did not add up; range covers too few seeds
     - high
     - M1/M2 and RL area raised; LSB near 0.4 % FS
     - rows ``trim_range``, ``untrimmed_sigma`` (5 corners x 30 seeds)
     - CI: range use at most 0.74 (sf_cold), met; untrimmed sigma 2.86 to 3.48 % FS, the 2 % stretch
       row unmet as the plan expected (pending)
   * - R6
     - A gain-tracking trim drifts out of offset_held over temperature
     - high
     - constant-overdrive squarer tails (now a Vgs multiplier, a ratio of like resistors) and a
       replica-squarer DAC unit
     - row ``offset_held``
     - CI: worst 0.44 % FS against 2; met
   * - R7
     - Feedthrough misses with the plan's sizes, and the pairs compress
     - high
     - a/b offset budget of 1.75 mV sigma; square-law pairs into square-law loads, not degenerated
       (second review's case)
     - row ``feedthrough``; dc bench ``offdiag_pct``
     - CI: 3.17 % FS (tt, 30 seeds), met; off-diagonal residual 0.88 % FS at tt
   * - R8
     - Nonlinearity grows at -20 C
     - medium
     - constant-overdrive tails hold v/Vov0 flat in temperature
     - row ``nonlinearity`` at every corner; crossings
     - CI: 1.25 to 2.19 % FS; crossings 1.48 to 2.57 % FS (ff_cold_high)
   * - R9
     - Noise over its stretch bound
     - low
     - stretch row, expected unmet; the noise bench prints each block's part
     - row ``noise``
     - CI: 44.7 (ss_cold) to 91.0 nV/rtHz (ss_hot), squarers about 70 % of the output noise power;
       unmet (pending)
   * - R10
     - The trim bench's CPU time was unbudgeted
     - medium
     - every deck loads the models through signoff's header
     - CI's printed time
     - CI: 805 s for both configurations, faults included
   * - R11
     - vbnc had no taker
     - low
     - vbnc feeds only the DAC's cascodes
     - DAC step rows
     - CI: trim_step 0.44 % FS, trim_monotonic 0.27 % FS; met
   * - Case 1
     - The transconductors could not carry the planned swing (loads steered past cut-off)
     - high
     - square-law loads at Vov about 0.25 V, 140 uA tails, G about 0.66
     - project row ``load_swing`` (at most 80 %, every corner)
     - CI: 72.7 % at sf_cold; crossings 72.3 % at most
   * - R12
     - With 500 Ohm in series with each input pin the bandwidth was 91.7 MHz at ss_hot (about 1.6 pF a
       pin)
     - high
     - every bench drives the pins through rsrc; pairs W 36 / L 2.35 (0.6 of the first cut's area,
       0.92 to 1.00 pF a pin); RL 2.72 to 2.03 kOhm; the core drawn and extracted
     - rows ``bandwidth`` and ``core_bandwidth``; ac bench ``cin_ff``
     - CI: 101.5 MHz at ss_hot, 110.3 to 115.3 elsewhere (extracted core), 109.9 MHz at ss_hot on the
       schematic; pin capacitance 964 to 1002 fF extracted; crossings 104.1 MHz or more. Met with
       1.5 % to spare at ss_hot
   * - R13
     - No loop's stability was shown; start-up and the main function were not locked
     - high
     - stability bench by double injection; DAC's CC 0.8 pF and a wider MF; the new bias loop has its
       own row
     - rows ``vref_loop_stable``, ``vbsq_loop_stable``, ``startup``, ``typical_multiplies``
     - CI: vref loop 59.4 to 64.5 degrees, bias loop 89.3 to 90.1 degrees, start-up within 1.1e-5 mV,
       grid error 1.70 % FS at tt; met. A 2 mV step on vt agreed with the loop margin within 2 degrees
       (vref_step bench, before the fix)
   * - R14
     - Only product-code faults were planted
     - medium
     - circuit fault ``bias_mw_gate_on_drain`` (MW's gate left on its drain) and layout fault
       ``layout_y_unswapped``; the model's circuit fault and the logic fault come with those parts
     - the faults check of both configurations
     - CI: 6 of 6 and 1 of 1 caught (nonlinearity 9 to 15 % FS under the circuit fault); the two
       unbuilt faults are pending
   * - R15
     - The trim range covers about 3 sigma, not 4
     - medium
     - load-resistor area doubled (551 um2 each); the trim bench prints ``range_pct``; a tighter step
       spread over the corners was not built
     - ``benches/trim_coverage.py`` on the trim runs
     - CI (30 seeds a corner): range over sigma 3.43 (sf_cold) to 3.58, 0.04 to 0.07 % outside. 100 seeds
       at tt, schematic, two seed sets: 2.99 and 3.57 sigma (0.29 and 0.04 % outside). Short of 4
       sigma; the step spread (0.32 % FS at ff_hot, 0.40 at ss) is the remaining route
   * - R16
     - The plan interleaved the two squarers, whose bodies are their own sources
     - high
     - each squarer common-centroid in its own deep n-well pocket, the pockets mirrored
     - DRC and LVS of the core; every row on the extracted core
     - CI: DRC 0, LVS match, core 21 276 um2
   * - R17
     - Feedthrough was budgeted on a lucky 30-seed draw
     - medium
     - pairs cut only to the 1.0 pF pin rule, RL lowered for the bandwidth instead
     - row ``feedthrough``; 100 seeds at tt outside CI
     - 100 seeds at tt, schematic: mean + 3 sigma 3.33 % FS (seed set 1) and 3.40 % FS (set 2); CI
       3.17 % FS on 30 seeds. Untrimmed sigma of the same populations 3.69 and 3.11 % FS
   * - R18
     - Schematic trim rows might not protect the extracted offset rows
     - none
     - none needed: every figure of a sample comes from one trim run on one netlist
     - the trim bench
     - examined, not a fault
   * - R19
     - The plan's power split did not add up
     - low
     - the power bench prints each block's share, summed where its current leaves for VSS, and fails
       if the shares miss the total by 0.5 %
     - row ``power``
     - CI: 1.541 mW at tt; bias 52.7 uA, each transconductor 280.1, each squarer 95.3, DAC 52.4, sum
       856.0 uA
   * - R20
     - The pending row ``lvs_junction_areas`` blamed signoff because LVS matched a drain area changed
       from 3.48 to 5 um2, but the kit's netgen setup deletes as, ad, ps and pd from both netlists on
       purpose
     - low
     - row removed from signoff/pending; the layout note says that junction geometry is the layout's
       to set and that the extracted netlist, which every bench simulates, carries the drawn junctions
     - the pending list as the sign-off prints it; LVS of the core
     - CI: LVS match, DRC clean, SIGNOFF PASS for signoff/core.toml, and no ``lvs_junction_areas``
       row in the pending list
   * - R21
     - At ss_hot the bandwidth has 1.5 % to spare (101.5 MHz) and falls under 100 MHz with 250 fF on
       each output (97.2 MHz) or 700 Ohm a pin (96.1 MHz), so a user's stage slightly heavier than the
       locked interface misses the row
     - medium
     - none in this step, which completes the specification, and no size was changed: the datasheet
       gives the bandwidth at ss_hot against the output load and the source resistance; the a/b node
       (bandwidth and feedthrough margin together) is the next step's work
     - ``make datasheet``: the ac bench at ss_hot on the extracted core with ``--at cload`` (200, 250,
       300 fF) and ``--at rsrc`` (250 to 1000 Ohm), each point's load and source read back from the
       instances by the ac_curves bench
     - sweep run of make datasheet at 3914a43: 101.5 MHz at 200 fF and 500 Ohm, 97.2 with 250 fF,
       96.1 with 700 Ohm. After this step's tap capacitor and 40 fF of wire (sweep run at ae4a317,
       extracted core): 115.0 MHz at 200 fF and 500 Ohm, 110.0 with 250 fF, 105.1 with 300 fF, 121.8
       with 250 Ohm and 98.7 with 1 kOhm. The limit now holds at every point of the table but 1 kOhm
       and 300 fF with 750 Ohm
   * - R22
     - The planned model gave the squarer K·v² alone and took the cubic term from the transconductor,
       so it missed the tt grid's -6 % cubic error at (150, 150) mV by several % FS; an x sweep with
       y = 0 folds the two-pair error into g3 and puts the model about 40 % FS out
     - high
     - the squarer gets K4·v⁴, read against v = (a1 - b1)/2 and (a2 - b2)/2 on the extracted core; G
       and g3 come from the diagonals x = y and x = -y, where the two-pair error is zero; k3 =
       RL·(4·K·G·g3 + K4·G⁴/2)
     - locked row ``model_error`` at tt on the model bench; the same bench at the other four
       corners, none of them tuned on
     - CI: model_error 0.275 % FS at tt, met. The model bench at the other four corners
       (``make model`` at 3914a43, nothing tuned on them): 0.10 (ff_hot) to 0.62 % FS (ss_cold). With
       K4 set to zero the same fit misses the tt grid by 4.58 % FS (model bench, 50ebc9c)
   * - R23
     - The model's circuit fault was planned in the squarer's M3, which the extracted core does not
       take from squarer.sch, and an unbalanced load would move model_error by almost nothing, since
       the model reads both resistors from the same netlist
     - high
     - fault ``load_r2_narrow`` in the load leaf (R2 at W 8.5 um in place of 9.5): it moves the model
       bench's systematic offset c from 0 to +22.4 mV at tt (65 % FS) and model_error only from 0.28
       to 0.33 % FS; the project's row ``model_offset`` holds c within ±1 mV at tt
     - the faults check of the sign-off (``fails = "spec:model_offset"``)
     - CI: ``load_r2_narrow`` caught by ``model_offset`` at 22.42 mV (limit ±1 mV); the
       unpatched part reads 0.000 mV
   * - R24
     - The locked logic rows could pass with no check: Icarus only warns on a missing $readmemh
       file, a reset test can sample no cycle, and an 80 ns clock meets the slack rows with room
     - medium
     - the logic bench prints the cases it compared and the cycles the reset test sampled, and fails
       on zero cases read; the flow prints the clock period and derate it ran, read from its own
       reports, and fails on a figure the reports lack
     - locked rows ``logic_cases``, ``logic_reset_cycles``, ``flow_clock``, ``flow_derate``
     - CI: 600 cases compared, 131 825 cycles sampled with no unknown output, clock 8 ns
       and derate 5 % from the flow's reports; all four rows met
   * - R25
     - The calibration's wait was sized without the comparator, and a bench comparator that reads
       the table at once passes NS = 2
     - medium
     - trim_ctrl drives a clocked comparator's auto-zero and strobe; NS = 19 cycles, four times the
       slowest code-step settling to a quarter LSB plus one cycle for the comparator's decision. The
       slowest corner is ss_hot (34.1 ns for 31 to 0, dac_settle at c1047da, extracted core), not
       ss_cold (19.9 ns), because the hot corners' LSB is smaller in volts and the quarter-LSB band
       falls in the step's slow tail. The bench's comparator is random until 34.1 ns after a code
       step, and the logic fault ``trim_ctrl_wait_short`` sets NS = 2
     - locked row ``logic_bench``; the faults check (``fails = "spec:logic_bench"``)
     - CI: ``logic_bench`` 0 failures on 600 cases; ``trim_ctrl_wait_short`` caught with
       586 failures. Flow: 0 violations, setup slack 2.458 ns, hold slack 0.086 ns
   * - R26
     - Two of the logic bench's cases had no defined answer: a pin_code move during a calibration,
       and a positive offset under one LSB, which leaves 100000 where the trim search returns 000000
     - low
     - pin_code is followed only from reset to the first cal_start; a calibration's result holds
       until reset or the next cal_start; codes are compared by value
     - the logic bench's pin-move, restart and reset cases
     - CI: 0 failures over the 180 restart and 180 mid-calibration reset cases and the pin
       moves before the first cal_start and after each result
   * - R27
     - The self-calibration's residual had no noise term: with 40 fF of wire the output node alone puts
       about 181 uV rms on Vout at 100 C (2.4 LSB at ff_hot), and one strobe a bit reads it
     - high
     - the residual is budgeted at each corner's own conditions as the step, the comparator's offset
       and three sigma of the decision noise from .noise through the comparator's bandwidth; each
       bit gets enough independent looks to bring that noise under a tenth of a step
     - ``make decision-noise`` (rest_noise and cmp_noise at the five corners, combined by
       ``benches/decision_noise.py``); the logic bench with that noise; the closed-loop bench
       ``selfcal`` (rows selfcal_offset and selfcal_code) with noise injected at that density
     - built as an integrating comparator: one strobe a bit after 5.12 us of integration, which
       averages the output's noise at rest (21 to 34 nV/rtHz) with no 1-bit loss. The estimate (``make decision-noise``
       at 73ddca6) is 0.116 of a step at tt, 0.085 at ss_cold, 0.181 at ss_hot, 0.200 at ff_hot and
       0.083 at sf_cold: the aim of a tenth is met at the cold corners only.
       The residual budget (step + comparator offset + 3 sigma) closes at tt and the cold corners
       and not at the hot ones (doc/logic.md, Decision noise; failures 56 to 58; listed as
       decision_noise in signoff/pending)
   * - R28
     - A largest step under 0.45 % FS cannot give four untrimmed sigma on ss: the range is at most 31
       largest steps, and the step spread over the corners (0.32 % FS at ff_hot against 0.40 on ss)
       and over the units leaves the largest step 10 % above the mean
     - medium
     - the DAC's unit is now a fixed fraction of a miniature of the signal path: a 1/30 replica of
       the transconductor, driven by a bandgap-derived V0, ahead of the replica squarer, so G and the
       reference's process spread drop out; four-device unit stacks and one full-width cascode a bit
       (failures 38 to 45). Rows trim_coverage (tt, ff_hot, sf_cold) and trim_coverage_ss (ss,
       stretch, pending) hold the sigma of the signed offset over the range at 0.25 or less
     - the trim bench's ``offset_over_range`` on 30 seeds a corner (rows trim_coverage and
       trim_coverage_ss); ``benches/trim_coverage.py`` on the same run
     - CI at 8c9e90a: mean step 0.429 to 0.435 % FS at every corner, largest 0.468, smallest 0.396;
       range over sigma 4.31 (tt), 4.76 (ff_hot), 4.10 (sf_cold), met (0.235, 0.213, 0.248); 3.92 on
       ss (0.258), short and pending, as the finding foresaw
   * - R29
     - One auto-zero per calibration holds its correction for 1.03 us at 100 C: a leakage mismatch
       of 1 nA on output offset storage then needs A·Cs of 94 pF to stay within a fifth of the
       offset budget, and the single az freezes one noise sample for all six decisions
     - medium
     - trim_ctrl asserts az in the first part of every settle window and releases it a few cycles
       before each strobe, so a correction is held for a few cycles and each decision gets its own
     - the logic bench with az in every window, and the comparator's offset bench with trim_ctrl's
       hold time at every corner (row cmp_offset, 30 seeds)
     - trim_ctrl asserts az for 19 cycles at every code step and releases it NI = 640 cycles before
       the strobe: with an integrating comparator the hold is the integration window, not a few
       cycles. The correction is held on 2.6 pF in series with the signal (q floats, so leakage
       enters through the gain to q, 10 to 15) and in current copiers whose gates' leakage enters
       through gm_copier/gm_pair and that gain. cmp_offset: mean + 3 sigma of 30 seeds 7.7 (tt), 39.0 (ss_cold,
       two seeds, pending), 14.8 (ss_hot), 16.5 (ff_hot) and 9.1 uV (sf_cold) against 29, at 73ddca6
   * - R30
     - Bandwidth bought with pin capacitance, and every redraw of the netlist, can flip the
       feedthrough row: CI read 3.17 % FS and another 30-seed draw 3.79 against 4, and 20 % less
       pair area would buy about 2 MHz for up to 12 % more of the pairs' a/b offset
     - medium
     - no bandwidth taken from the input pairs or any device of the a/b path: the bandwidth came
       from the tap capacitor (failure 36); the feedthrough population is read on 100 seeds at tt
       outside CI after the step's last netlist change, aim at most 3.5 % FS
     - ``signoff sim signoff/diasquare.toml trim --corner tt --samples 100 -j 2 --out
       build/signoff/trim100`` at 8c9e90a (extracted core, the circuit of the CI run)
     - 100 seeds: feedthrough mean + 3 sigma 3.67 % FS, so the 3.5 % FS aim is missed; untrimmed sigma
       3.23 % FS, and the trim range covers 4.16 sigma of it (0.240 against 0.25). CI's 30 seeds read 3.14 against the locked 4. No device of the a/b path changed
       in this step (the DAC's new devices redraw every seed), so this is a fresh draw of the same
       population, which sits about 10 % under the limit
   * - R31
     - A kickback budget on Vout cannot fail: the output settles with RL·C = 0.64 ns and the next
       strobe comes over 150 ns after any edge
     - low
     - the comparator's budget bounds the input-referred error of the decision in progress for a
       quarter-LSB input; the injection at az release is counted in the residual offset on 30 seeds;
       kickback on Vout is printed, not bounded
     - the comparator's block bench ``cmp_decide`` (rows cmp_decides, cmp_speed, cmp_progress) and
       ``cmp_offset`` (release injection included)
     - at 73ddca6 (schematic comparator): no wrong decision at +/-22 uV at any corner, dec valid 0.72 to
       1.89 ns after the strobe, error of the decision in progress 6.1 to 9.5 uV against 29; the kick
       on Vout, printed, is 65 to 166 uV for about a nanosecond
   * - R32
     - The start-up row cannot see the trim DAC's bandgap: the bench runs at code 0, where every
       bit dumps its current to VDD
     - medium
     - the start-up bench at code +31, the trim pins following the ramping supply
     - the startup row at code +31
     - not built yet: a later step (the trim settled on the schematic)
   * - R33
     - Extracting trimdac and bias breaks the stability and headroom benches, which find devices by
       instance name
     - high
     - both benches find devices by their nets; the layouts label pg, w, st, sk, gu, na and nb
     - both benches on the schematic and on a netlist with renamed instances
     - not built yet: a later step (the trim settled on the schematic)
   * - R34
     - A calibration can run while the macro is powered down or still waking, and would then end
       at +31 or -31
     - high
     - trim_ctrl gets a synchronised pd and a wake count; cal_start waits for it, pd aborts a
       calibration and restores the held code
     - logic-bench cases for pd, and a selfcal run that starts from pd
     - not built yet: the power-down mode is a later step
   * - R35
     - The 10 us wake budget cannot close: gu is about 16 pF fed by 1.4 to 2.1 uA
     - medium
     - wake_time budgeted at 20 us to a quarter LSB at code +31 and -31, or a wake assist on gu
     - wake_time at every corner
     - not built yet: the power-down mode is a later step
   * - R36
     - The closed-loop self-calibration at every corner on a few seeds does not fit CI: 8 to 34 us of
       transient a calibration at 0.6 CPU-minutes a simulated microsecond
     - medium
     - CI runs the closed loop on one seed a corner, at fewer corners where the budget written
       before the bench demands; the noise statistics are the logic bench's at the real integration;
       ``make selfcal`` runs 30 seeds at tt and ff_hot outside CI
     - the CPU budget in doc/logic.md; the selfcal rows in CI; ``make selfcal``
     - the budget (13 CPU-minutes a calibration) put tt, ss_cold and ff_hot in CI, once each, on the
       nominal circuit with an offset forced at the outputs. ss_cold at 41fd8e0: code 7, the search's 7,
       residual 0.33 % FS, 36.76 us, 845 CPU-s; tt at 73e7217 (two seeds, second cut): codes within
       one of the search's. ``make selfcal`` at 9676c22, 30 seeds: residual mean / worst 0.179 / 0.466 %
       FS at tt and 0.215 / 0.503 at ff_hot (the search's 0.172 / 0.430 and 0.132 / 0.381), codes
       within one of the search's (4 and 7 seeds one apart); met
   * - R37
     - The self-calibration's residual budget sums past 0.75 % FS with a comparator at 0.25 % FS
     - medium
     - the comparator's residual offset held at 0.13 % FS (29 uV at ff_hot) over 30 seeds, release
       injection and latch included
     - cmp_offset (30 seeds at every corner, 29 uV at every corner) and selfcal_offset
     - cmp_offset holds 29 uV at four corners (7.7 to 16.5 uV) and misses at ss_cold (39.0,
       pending). With the decision noise the residual budget is 0.60 to 0.67 % FS at tt and the cold
       corners and 0.77 and 0.81 at ss_hot and ff_hot (doc/logic.md, Decision noise)
   * - R38
     - The largest trim step reaches 0.488 % FS of 0.5 on another draw of 30 seeds
     - medium
     - the unit array's matching improves before the DAC is drawn; the largest step held on 100 seeds
       at tt and ss_cold outside CI, mean + 3 sigma at most 0.47 % FS
     - those 100-seed runs
     - not built yet: a later step (the trim settled on the schematic)
   * - R39
     - The production search leaves up to a full step of residual, which the LMS loop pays for
     - medium
     - the production procedure ends by measuring the code one above the search's result and
       keeping the nearer
     - offset_trimmed on the trim bench, and the product's tests of the new step
     - not built yet: a later step (the trim settled on the schematic)
