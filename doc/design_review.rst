Design review
=============

The architecture was reviewed before design work by reading it against the specification, and again later for a second set of
cases, and the first landing on transistors was read the same way (rows R3-1 to R3-8). Each row below is a fault that
was shown with a concrete failing case. The last column names the test or run that covers the fix in this repository,
or says plainly that nothing covers it yet. The row numbers are the review's own. Rows added at the end (X-) are
failures that the crossing runs found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Both-edge counting behind one synchroniser reads only even counts, so the band search can end a band high, up to
       118 MHz off, with vctrl outside the pump's range at the slow corner.
     - Serious
     - Each edge's counter has its own synchroniser (half-cycle resolution), coarse windows of 128 cycles, the last two
       of 256, and a final nearest-of-two step. Residual at most 32 MHz (0.12 V). New row search_window.
     - Logic bench (benches/logic.py): phase_sweep, capacitance_corners, half_count_decision, count_of_63_5_cycles
       (127 at four phases) and corner_tables. tests/test_calibration.py (63.5 cycles read 127, phase sweep). Model
       rows search_window and lock_time at every corner (bench model).
   * - DR-2
     - With even counts the gain count is off by up to 4, the pump code comes out 19 % high at the fast corner and the
       bandwidth reaches 2.63 MHz.
     - Serious
     - One-count resolution as DR-1, and a per-corner bandwidth budget.
     - Logic bench phase_sweep: GAIN reads 35 to 37 against an exact 36.10 at tt. The model computes the bandwidth
       rows from every gain count within 2 of the exact value (bench model), and the ff, -40 C, res wcs crossing is
       run by `make model-crossings`.
   * - DR-3
     - With a 1.0 nH coil the bank puts 5.0 GHz at code 26 and band 31 misses 4.9 GHz at the fast corner.
     - Serious
     - Coil from 1.10 to 1.20 nH, chosen by the optimiser, which checks the bank's range at the bcs and wcs capacitances
       before it writes the pi model. Bands are read at the edges of the lock window.
     - tests/test_coil.py (range check passes for the tank and fails for one that can't span), and the vco bench at
       every corner (rows vco_low, vco_high, vco_overlap) on the schematic. The extracted bank is not drawn yet.
   * - DR-4
     - The settling run at slow and fast started on the typical band lands 100 MHz off and needs vctrl outside the pump's
       range.
     - Serious
     - Each corner starts on its own band, with vctrl and C1 at their locked values, and the bench refuses a preset
       more than 0.15 V from V_mid.
     - benches/loop.py at tt, slow and fast presets band and pump code from the model's calibration at that corner,
       refuses a model preset more than 0.15 V from V_mid, and starts vctrl and C1 where the whole deck itself runs
       at 5.0 GHz.
   * - DR-5
     - 150 ps of reset overlap taken at typical grows to about 180 ps at the slow corner, and the static phase error
       budget sums to 65 ps.
     - Serious
     - Reset delay sized for 150 ps at the slow corner, and up/down mismatch within 20 %.
     - pfdcp bench with ten mismatch samples at tt, slow and fast (row static_phase). The overlap has since grown
       (R3-1, attempt 3) and the row still holds, see R3-1. The planted fault of a DN source at five of eight
       fingers runs with the release sign-off; its reruns in the last CI run read 227 to 255 ps before the fault
       stage's time-out stopped them.
   * - DR-6
     - Ten cycles started exactly in lock carry zero net charge, so drift sets the sign and a working loop can score
       below ten.
     - Serious
     - The ten cycles start from lock with the reference 300 ps late, and a cycle counts when it has 32 oscillator
       cycles and a net pump charge of the sign of the error less the static error.
     - benches/loop.py at every corner (rows cycles_typical and cycles_corners), and tests/test_measure.py, where the
       judge scores 0 with UP and DN swapped.
   * - DR-7
     - Separate oscillator runs and a 38-minute loop bench break the CPU budget, while a fitting whole transistor run
       would be refused by a fixed choice of the substitute.
     - Serious
     - One oscillator transient that steps band and vctrl, a phase-domain substitute with no 5 GHz node, and a timed
       probe of the whole deck that chooses.
     - benches/vco.py (one transient a corner) and benches/loop.py, which prints the probe's CPU prediction for both
       kinds of run and its choice, with the model's block runs counted in the 30-minute budget. Each bench's
       `minutes` in signoff/pll.toml comes from a timed run (datasheet, CPU of the benches).
   * - DR-8
     - The closed-loop bandwidth is 3.30 MHz where the open-loop crossover is 2.00 MHz, so a -3 dB reading fails
       bw_high everywhere.
     - Minor
     - Bandwidth means the open-loop unity-gain frequency.
     - tests/test_model.py: the nominal loop of the budget crosses at 1.99 MHz with 56.7 degrees (the 2.00 MHz of the
       budget comes from rounded R1, C1 and C2). The model bench prints the unity-gain frequency.
   * - DR-9
     - Bands read at V_lo and V_hi, which move with the corner, overstate the overlap at slow.
     - Minor
     - Bands are read at V_mid +/- 0.15 V.
     - benches/vco.py.
   * - DR-10
     - The hazard is pll_div2 failing on a band that the search visits, which corrupts a count.
     - Minor
     - pll_div2 is designed for 6 GHz at the slow corner, the first TSPC stage for 3 GHz.
     - Bench divider (benches/tb_div.sp at 0.4 V a side, 4.3 to 6 GHz) at every corner, row divider_count, and at
       ss, -40 C, 1.14 V, row crossing_ss_cold_divider.
   * - DR-11
     - A stopped reference leaves lock high while vctrl runs to 0 V.
     - Minor
     - A watchdog on cnt_clk clears lock and sets lol after 8 cycles without logic_clk.
     - Logic bench stopped_reference: clk stopped 2 us in lock, lock low and lol high within 200 ns, lol sticky,
       relock afterwards.
   * - DR-12
     - A lock count of 256 reads 0 in the 8-bit COUNT register.
     - Minor
     - COUNT holds the count less 256, signed and saturating.
     - Logic bench count_register: +1 and -1 in lock, +4 and -4, +127 and -128.
   * - DR-13
     - A gain of zero or of the wrong sign divides by zero or less in the trim and never sets cal_fail.
     - Minor
     - The gain count is range-checked before the division.
     - Logic bench gain_out_of_range: K_vco of 0, -250 MHz/V and 2.5 GHz/V end in cal_fail with no unknown output.
   * - R2-1
     - With lock high, a stopped oscillator or divider stops cnt_clk, so no count window ends. Lock stays high and lol
       low, and an oscillator that never starts leaves calibration busy for ever without cal_fail. The cnt_clk watchdog
       can't see it.
     - Serious
     - A time-out in the clk domain on a fresh count acknowledgement, which clears lock and sets lol in lock and ends
       calibration with cal_fail. The logic bench stops cnt_clk during calibration and in lock.
     - Logic bench cnt_clk_stopped_in_calibration (in the search and in the gain step, cal_fail within the time-out)
       and cnt_clk_stopped_in_lock (lock cleared, lol set).
   * - R2-2
     - V_hi - V_lo follows 1/(mu R). At ss, 105 C with res bcs it grows to about 0.51 V, the gain count to 62, and an
       oscillator gain 7 % high makes the gain count exceed 66 and sets cal_fail on a working chip. A gain of
       400 MHz/V would need a pump current of 6 I_u, below the old minimum of 8 I_u.
     - Serious
     - The pump's minimum is lowered to 5 I_u, I_cp = (5 + icp) I_u, and the trim becomes icp = round(K_t / dn) - 5
       with the gain-count limits widened to match. The ss, 105 C, res bcs crossing is added to the budget.
     - pll_cp is built with the 5 I_u minimum (benches/tb_cp.sp: 26.9 uA at code 0, tt). benches/tb_vforce.sp
       on the schematic gives V_hi - V_lo of 0.410 V at the crossing against 0.375 V at the slow corner, so the
       crossing is the worst case, though less far out than the estimate. Logic bench trim_range: with K_T = 440 and
       the range 13 to 97, dn of 78 (465 MHz/V over 0.41 V) gives icp 1, and 106 and 123 end in cal_fail. The model's
       calibration at the crossing (`make model-crossings`) gives dn 43 at the nominal band and 58.8 at band 0, both
       inside that range.
   * - R3-1
     - The detector and pump deliver 2.1 (code 0) and 1.6 (code 31) times I_cp per unit offset at the lock point at tt,
       falling to 1.0 to 1.2 beyond 90 ps. With the nominal filter f_c reaches 3.0 to 3.8 MHz and the phase margin
       falls to 49 degrees. upb and dnb led up and dn by 25 to 39 ps, main and dump switches were driven by different
       gate types, and the cascode bias lines were kicked by up to 73 mV a cycle.
     - Serious
     - Attempt 1: switch drivers that swing in 22 to 40 ps, keepers on up/upb and dn/dnb, 1 pF of cap_cmim on vcp and
       vcn (kicks now at most 3.5 mV, settled within 1 ns, no ringing), giving 1.23 to 2.11. Attempt 2: a delay stage
       after the reset NOR, 0.87 to 1.13 with static phase error up to 53.8 ps nominal. Attempt 3, in the cells: attempt
       2 with narrower first stages of the upb and dnb paths (lead now 3 to 7 ps), 0.85 to 1.07 at codes 0 and 31 at
       every corner and window position, overlap 246, 357 and 174 ps at tt, slow and fast. The plan's 3 % is not met.
       The model takes the measured slope at each code and corner, and K_T is 440, 500 over the slope at typical.
       Attempts and figures are in the note on the lock-point gain.
     - pfdcp prints slope_c0_* and slope_c31_* at the window's ends and middle, and bias_kick_mv, at every corner; its
       functions feed the model bench (kd). Model rows bw_low, bw_high and phase_margin: 1.54 to 2.36 MHz and at
       least 54.2 degrees over the three corners.
   * - R3-2
     - The PFD deck integrated the pump's charge 19 ns after a 0.3 ns supply ramp from uic, while the pump settles by
       50 ns at tt and 300 ns at ss, -40 C, 1.14 V, so its zero-offset charge (-5.2 fC at tt) was start-up.
     - Serious
     - Every pump deck starts from the operating point with the detector's dynamic nodes set idle. pfdcp accepts a
       charge only where two successive windows agree, holds an offset for 8 and then 16 cycles where they do not,
       and compares windows of two cycles where single cycles alternate behind the feedback divide-by-2. Settled, the
       zero-offset charge at tt is -0.29 fC.
     - pfdcp bench; benches/tb_pfd.sp prints pump_settle (at most 0.003 fC); tests/test_pfdcp.py.
   * - R3-3
     - The settling run stopped after 80 cycles with the error still moving (tt -60 to -34 ps, fast -92 to -52 ps over
       the last 25 cycles), so lock_error_ps read the R1 C1 tail.
     - Serious
     - The run lasts the model's settling length at the corner (its own error within 1 % of the step) plus 20 cycles,
       and the probe chooses the whole run or the substitute for that length. settle_drift_ps is printed.
     - Loop bench at tt, slow and fast (CI run): 132, 157 and 111 cycles, drift 0.32, -0.96 and 2.91 ps.
   * - R3-4
     - At slow the loop sat near -49 ps while the detector and pump alone lock within -24 to +6 ps.
     - Serious
     - Both detector inputs pass through matched sg13g2_buf_2 buffers in pll_core, the error is read at the detector,
       and the skew that the buffers add between the core's pins is printed (pin_skew_ps) and left in. Most of the -49
       ps was the unsettled tail and the unmatched edges.
     - Loop bench static_error_ps -6.8, -4.7 and -7.9 ps at tt, slow and fast (CI run), beside pfdcp's 33 to 37 ps
       worst over every code.
   * - R3-5
     - The error alternated by about 6 ps every other cycle, because the logic_clk and cnt_clk divide-by-2 taps load
       ref_in and fb by state.
     - Minor
     - sg13g2_buf_1 buffers in front of both taps in pll_core.
     - Loop bench alternation_ps 0.43, 0.50 and 0.32 ps at tt, slow and fast (CI run).
   * - R3-6
     - The varactor bias taps were bare fractions of vdd: -493 MHz/V of supply pushing at tt on band 16 (about -200 of
       it through the taps), and 15 to 21 kohm of resistor noise straight onto the varactors.
     - Minor
     - 8.2 pF of cap_cmim on every tap, a divider ten times longer and slice 3 on a filtered tap, corners near 90 kHz.
       Static pushing stays, because the core pushes -260 to -290 MHz/V itself and the taps must follow V_mid. The
       taps settle within 13 us of a supply step.
     - vco bench prints pushing_mhz_per_v at the band nearest 5.0 GHz (-635, -605 and -582 MHz/V at tt, slow and
       fast). The noise benefit is not measured yet (jitter estimate).
   * - R3-7
     - The divider bench drove pll_div2 with 0.6 V a side, more than the oscillator gives at slow (0.46 V) and at ss,
       -40 C, 1.14 V (0.41 V).
     - Minor
     - benches/tb_div.sp drives 0.4 V a side at 4.3, 5.0, 5.5 and 6.0 GHz and reads the slip of every counting stage.
     - Bench divider at every corner (row divider_count) and at ss, -40 C, 1.14 V (row crossing_ss_cold_divider).
   * - R3-8
     - The coil's R_s comes from a one-face skin term and a low-frequency eddy term, so Q 9.1 is likely low by up to 2.
     - Minor
     - The choice keeps the reference's equations. The oscillator is also run with half that R_s.
     - `make crossings`: with half R_s the range is 4.24 to 5.39, 4.19 to 5.48 and 4.29 to 5.29 GHz at tt, slow and fast,
       the least overlap 10.6 MHz at slow, 0.52 to 0.60 V a side at the divider, and the chain counts in every band.
   * - X-1
     - At ss, -40 C, 1.14 V the oscillator did not start in bands with bit 4 set.
     - Serious
     - The cross-coupled NMOS pair doubled to 64 um. The band table moved down by about 7 %, so 5.0 GHz now lies in
       band 10 at tt.
     - `make crossings`, vco at ss_cold; the vco bench at every corner.
   * - X-2
     - At ss, -40 C, 1.14 V pll_bias gives 63 uA on ib_div and the divider chain miscounted at 6 GHz.
     - Serious
     - pll_div2 loads raised to about 560 ohm (a first try with a larger tail made pll_div2 run free at ff, 105 C,
       1.14 V and was reverted).
     - Row crossing_ss_cold_divider (0.082 input periods of slip against 0.5).
   * - X-3
     - At ss, -40 C the forcing output resistance at V_hi was 6.3 kohm against the 5 kohm budget.
     - Minor
     - The V_hi gate PMOS widened to 24 um (2.84 kohm at tt, 3.21 kohm at slow).
     - `make crossings`, tb_vforce at every crossing (at most 4.54 kohm).
   * - X-4
     - At ss, 105 C, 1.14 V with res bcs the pump's current at code 31 moves by 7.6 % between 0.35 V and vdd - 0.35 V,
       beyond the 5 % of the compliance budget.
     - Minor
     - The UP source M24, its reference M18 and the DN copy M20 widened from 80 to 240 um (4.21 % at that crossing).
       Wider UP switches also met it but added up to 10 ps of static phase error in mismatch samples.
     - `python3 benches/crossings.py --blocks`, tb_cp at every crossing (at most 4.82 %, DN); pfdcp with mismatch
       samples in CI.

Bank floorplan
--------------

The floorplan of pll_bank (the bank layout document) was read before its drawing was final by a reviewer who had no
part in the drawing, against the schematic, the oscillator and the specification's oscillator rows. The reviewer ran
small AC and transient decks on the schematic and on signoff's extraction of the drawings of that time, and did not
run DRC, LVS, signoff or the oscillator bench. Figures in the failing cases are the reviewer's, on the drawing and
schematic named in each; figures in the last two columns come from the final drawing. Estimates are marked as such.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR-1
     - Capacitance between a and b inside the switch rows dominates the off state, and the floorplan had no budget for
       it. The first drawing extracted 108 fF between a4 and b4 (0.34 fF per um of switch), which counts twice with
       the nodes in antiphase. With an intermediate drawing (3 um fingers) bank_ratio read 2.48 at fast on signoff's
       extraction.
     - Serious
     - Metal2 only under each strip's own bar, contacts on the middle 34 % of each strip, switches 0.7 times the first
       width. a4 to b4 is now 21.4 fF.
     - Row bank_ratio in `signoff run signoff/bank.toml`: 3.20, 3.37 and 3.01 at tt, slow and fast (merged netlist),
       2.74, 2.88 and 2.59 on signoff's single-finger netlist. Note on the bank's extracted ratio.
   * - BR-2
     - The schematic overstated the drawn bank before any wiring: signoff simulates each extracted finger as its own
       transistor, and PSP then gives 12.6 % more capacitance at code 0 than the schematic's multi-finger devices.
       The band table and its margins were sized on the schematic.
     - Serious
     - The plates of bits 0 to 2 are now sized from the extracted bank's steps, and every bench simulates the extracted
       bank. The benches use signoff's extraction with the fingers merged back into multi-finger devices, which the
       vco bench needs for its run time. Both netlists' ratios are given.
     - Bank layout document, section on the two netlists. vco bench at tt, slow and fast on the extracted bank.
   * - BR-3
     - With a bit off, each switch node sees its rppd bias in parallel with its own capacitance, so the off bank Q is
       low: 7.1 on the 3 um schematic and 15.3 on that intermediate drawing, extracted, at code 0, which would take the tank
       Q at band 0 from 9.1 (the coil) to about 7 (estimate). Smaller switches make it worse.
     - Serious
     - Proposed: bias resistors about 5 times longer (rhigh), which also lengthens the settling after each band change
       to about 30 ns and the vco bench's waits with it.
     - Not fixed. The oscillator starts and meets vco_low, vco_high and vco_overlap at every corner on the extracted
       bank (vco bench), but the Q given up here is not measured yet; it stands open for the oscillator's phase noise.
   * - BR-4
     - The 2 um TopMetal1 spine carried the whole bank's current up to 69 um to the pins, which cuts the on-state bank
       Q at code 31 from 50 to 34 (estimate, 3 um schematic devices with a resistor ladder).
     - Moderate
     - The spine is 10 um wide (45.8 at code 31 in the reviewer's estimate).
     - Drawn in layout/pll_bank.tcl. Resistance is not extracted, so no run measures it.
   * - BR-5
     - The LSB step was short and the steps across a carry long: on the intermediate drawing the step from 15 to 16 was
       1.44 LSB, and each extra 0.1 LSB on a carry takes 4 to 5 MHz from the least overlap (estimate). The tie columns
       sat 0.3 um from the a and b spines.
     - Moderate
     - Plates of bits 0, 1 and 2 re-sized (4.04, 5.61 and 7.77 um) so that each bit's step on the extracted bank is
       0.99 to 1.00 of its weight against bit 4 at tt (benches/bank_steps.py). Tie columns 2 um clear of the spines.
     - vco bench row vco_overlap at every corner on the extracted bank. On the first extracted drawing without the
       re-sizing the least overlap was 3.3 MHz at slow, on the carry from band 7 to 8.
   * - BR-6
     - With a bit off its switch nodes sit at vdd and carry about two thirds of the tank swing, so the thin-oxide
       switch sees 1.55 to 1.65 V from drain to gate (schematic, 0.5 to 0.65 V a side).
     - Moderate
     - Proposed: check the kit's thin-oxide limit, and if it is exceeded bias the off nodes near 0.9 V.
     - Not fixed and not checked. The kit's voltage limit was not found on this machine.
   * - BR-7
     - None found for the switch and gate resistance (Q 84 to 89 for a bit on, 4 um schematic). The partly contacted
       strips add spreading resistance that neither PSP nor a capacitance-only extraction shows.
     - Minor
     - None for the gate. The spreading resistance is to be estimated before the contact coverage is frozen.
     - Not estimated yet.
   * - BR-8
     - The schematic wired a to the drain of every even-finger switch, so the outn side was 3.9 fF heavier than outp
       at band 0 in schematic runs, an imbalance the drawing does not have.
     - Minor
     - MS2B, MS3B, MS4B and MS4D have drain and source swapped, as the drawn rows are.
     - The schematic netlist (make netlists). The drawing extracts 20.6 fF on each of outp and outn.
   * - BR-9
     - The bias time constant (bit 0 settles to 99 % in about 7 to 9 ns in the whole bank) was checked against the vco
       bench's waits only on the schematic.
     - Minor
     - The vco bench reruns on the extracted bank.
     - vco bench at tt, slow and fast on the extracted bank (steps monotonic, rows met).
   * - BR-10
     - None for plate orientation, the rppd body tie and the substrate ties.
     - None
     - None.
     - LVS (top plate first) and DRC in `signoff run signoff/bank.toml`.
   * - BR-11
     - The floorplan document no longer matched the schematic or the drawing (device list, rows, spine and tie
       positions, resistor segments, build outputs, the LSB step).
     - Minor
     - Rewritten from the final drawing with extracted figures.
     - The bank layout document.

Whole IP, before release
------------------------

The whole IP was read once more, as at a design review, by a reviewer who had no part in its design: the netlists,
benches, model, logic, flow and documents, and the bench logs of the last CI run on the previous edition. Part of the
pump mend, the oscillator's tail filter, the jitter estimate and the flow were read as work in progress. The reviewer
ran about 30 minutes of CPU of small ngspice decks on the schematic cells with the extracted bank, and no signoff
run, loop bench, whole transistor run or mismatch sample. Figures in the failing cases are the reviewer's; those in
the last two columns are ours.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR-1
     - Band 10 at V_mid moves by -0.82 MHz/C (5.049, 4.981 and 4.929 GHz at -40, 27 and 105 C, tt, 1.2 V). Calibrated
       at -40 C on band 11 and warmed to 105 C, the band falls 26 MHz short of 5.0 GHz even at vctrl 1.15 V. The loop
       then slips a count or two in each 128-cycle lock window, under the loss check of 3 counts in two windows, so
       lock stayed asserted.
     - Serious
     - pll_ctrl adds up, from the window that closed the lock, how far each lock window's count differs from that
       window's. In lock the sum is the phase slipped since, in half cnt_clk periods, and 3 or more sets lol (and
       recalibrates with relock enabled). The loop's own range over temperature is not widened.
     - Logic bench case slow_slip_in_lock (1.5 counts a window: lol within six windows, LOST with relock off); it
       fails on the logic without the sum. The range left for drift after calibration is stated in the datasheet.
   * - FR-2
     - Thin-oxide devices see more than the supply: the bank's off switches up to 1.66 V from drain to grounded gate
       and pll_div2's clock gates up to 1.66 V at fast on band 0 (1.57 and 1.59 V at tt, band 10).
     - Serious
     - Find the kit's rating for the sg13_lv devices. If 1.66 V exceeds it, bias the off plates near vdd/2 + 0.3 V and
       pll_div2's clock gates below vdd.
     - Checked against 1.32 V and fixed, as R4-7 below.
   * - FR-3
     - At ss, -40 C, 1.14 V with wcs passives, bands 31 (and 29 to 30) do not start on the extracted bank from a
       +-10 mV kick: band 31 at V_mid - 0.15 V decays from 0.067 to 0.030 V a side. Calibration never visits them
       at that crossing.
     - Minor
     - Add the crossing to the oscillator's list with a small-kick start check for each band, then restore margin.
       Fixed in the core: MN1 and MN2 48u/0.2u (64u/0.13u before), for a lower threshold and less output
       conductance, and the tail mirror at 0.5 um (MPD 20u, MPT 400u), which leaves the tank more headroom.
     - benches/vco_kick.py starts every band at both edges of the lock window from a 10 mV kick and prints
       dead_bands: 0 at tt, slow, fast and at ss, -40 C, 1.14 V with wcs passives, where band 31 at V_mid - 0.15 V
       grows 14.5 % a cycle (0.1 % before). Schematic core, extracted bank, outside sign-off; the note on the cold
       start on the extracted bank has the three attempts.
   * - FR-4
     - The vco bench drives vctrl through 5 kohm with nothing on the node, so every band reads about 20 MHz higher
       than with pll_lf on vctrl (band 10, tt: 5.0007 against 4.9804 GHz). This feeds the model's band table, the
       logic bench's tables and the noise benches, and it is why the loop deck at tt locks 0.154 V above V_mid.
     - Minor
     - Put pll_lf (or C2) on vctrl in the oscillator benches.
     - Not fixed. No row fails, because the trim sets the bandwidth from the counted gain and the search window's
       sweep covers a uniform shift.
   * - FR-5
     - The ten transistor cycles of the two-run substitute do not start in lock: the hold drifts by 34, 39 and 27 ps
       (CI, tt, slow, fast), about 2 to 3 MHz at the oscillator. With the reference 300 ps late every judged cycle
       still passes by at least 110 ps.
     - Minor
     - Fit the phase-domain stand-in to the transistor deck's own frequency and hold until the drift is a few ps.
     - Not fixed. No whole transistor settling run exists on the extracted bank.
   * - FR-6
     - With the UP source widened, DN moves by 5.45 % at ff, 1.14 V, 105 C with bcs passives, a case outside the
       crossing list. tb_cp stops its sweep 5 mV short of vdd - 0.35 V.
     - Minor
     - List or mend the DN case and sweep tb_cp past the end of the range. Fixed: the DN mirror M22 and M28 is
       80u/1.25u (40u/0.5u before) with M34 and M58 at the same length, and M21 is 55u so that the lock points at
       code 0 stay where they were. tb_cp's ranges now hold their end points.
     - Crossing ff_bcs_hot_low of benches/crossings.py: compliance at most 4.10 % there and at most 4.45 % over the
       nine crossings (`python3 benches/crossings.py --blocks --no-half-rs --late`, schematic). The pump's note on
       its hot compliance has the attempts.
   * - FR-7
     - At the ss crossings the detector drives the right way 88.5 to 89.7 % of the time at 1.2 times the reference
       rate, against the 90 % of the crossing bench. The 314 ps or more that both outputs are high each cycle counts
       as neither way.
     - Minor
     - Judge the crossing by net charge per cycle, or shorten the reset delay without losing the lock-point gain.
       Fixed in pll_pfd: a second pull-up on rst (a NAND2 of the reset NOR and a delayed NAND of the q nodes, MPF
       2 um) shortens the UP or DN pulse once the first edge has led by more than 150 ps, and near lock the reset is
       as before (overlap 249, 361 and 176 ps at tt, slow and fast).
     - tb_pfd at the nine crossings: right way at least 91 % of the time with fb at 1.2 times the rate and 94 % at
       0.8 times (`python3 benches/crossings.py --blocks --no-half-rs --late`, schematic). The note on the
       detector's share at the slow crossings has the three attempts.
   * - FR-8
     - The model takes the detector and pump slope at V_mid only, at codes 0, nominal and 31, while pfdcp shows up to
       11 % change with the lock level. bw_min at slow could read about 1.45 MHz instead of 1.56 MHz (estimate).
     - Minor
     - Feed the model the slope at each level and at one mid code.
     - Not fixed. bw_low keeps 0.16 MHz of margin at slow.
   * - FR-9
     - benches/vco.py never checks the swing, and a stopped tank once read about 8.6 GHz from crossings of numerical
       noise, which would pass vco_high on a dead band.
     - Minor
     - Fail a window whose swing is under 0.2 V peak to peak.
     - Fixed: the oscillator benches measure outp's swing in every window and refuse one under 0.2 V peak to peak
       (benches/vco.py, and pfdcp's oscillator run). tests/test_benches.py refuses a stopped band and a missing
       measure.
   * - FR-10
     - No bench has supply impedance or supply noise, and the datasheet gives no supply requirement. With -290 MHz/V of
       core pushing, 8.6 mV of ripple at 156.25 MHz reaches the spur limit, and a 2.3 mV rms tone at 10 MHz the jitter
       limit (the reviewer's arithmetic).
     - Minor
     - State the supply's ripple limits in the datasheet and run a supply-ripple case.
     - The datasheet states them. No bench runs supply ripple.
   * - FR-11
     - The jitter estimate reduces to the standard impulse sensitivity formulas, but its assumptions were not printed
       beside its figure, and its checks of the kicks' linearity run only with osc_noise.py --check.
     - Minor
     - Print the assumptions beside the figure.
     - The datasheet's jitter section.
   * - FR-12
     - The datasheet labelled the lock errors "schematic blocks, extracted bank" though the substitute's settling run
       has a phase-domain oscillator, and said eight count phases where the model uses sixteen. This table's rows R3-1
       and R3-3 to R3-6 quote an earlier run's figures.
     - Minor
     - Correct the labels and the count. The R3 rows keep the figures of the run that found each fault.
     - The datasheet.

Calibrated loop, away from the corners
--------------------------------------

The edition that met every row of the specification's table was read again as at a design review, with a clean
clone's CI run, single-block decks and pfdcp's own functions run at the crossing ss, -40 C, 1.14 V with wcs passives.
The rows below are the ones mended here. Figures in the failing cases are the review's; those in the last two
columns are ours, from the schematic blocks with the extracted bank.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - Static phase error at ss, -40 C, 1.14 V with wcs passives, code 0: -51.6, +11.3 and +59.4 ps across the lock
       window without mismatch, and seven of nine mismatch samples above 60 ps, with a tenth whose run did not
       settle at +79 ps. The dump buffer (dump up to 18 mV from vctrl), the switch charge and the UP/DN mismatch are
       each a fixed charge over I_cp.
     - Serious
     - pll_cp's dump buffer is a two-stage follower with NMOS and PMOS input pairs, within 0.33 mV of vctrl from
       0.35 V to vdd - 0.35 V at every corner and crossing. The DN switch's NOR turns it on more slowly, which flattens
       the switch charge across the window. pfdcp holds an offset whose windows disagree for up to 64 cycles and
       judges every offset again after each longer hold. The switch charge at the crossing (-10 to -20 ps) is still
       above its own 10 ps share, and three samples there exceed 8 % UP/DN mismatch at code 0 (at most 8.67 %).
     - Locked row static_phase_cold: 15.4 ps nominal and 16.0 to 31.8 ps over ten samples
       (`signoff sim signoff/pll.toml pfdcp --corner slow --at temp=-40 --at vdd=1.14 --samples 10`); 8.0, 14.6 and
       7.9 ps nominal at tt, slow and fast. With the bench's feedback through kit buffers, as the detector's input
       buffers of pll_core, the CI run of commit 41a49b4 read 8.3 to 32.5 ps over the ten samples there and 14.7,
       14.7 and 11.8 ps nominal at tt, slow and fast. The error by term comes from `make cp-terms`. tests/test_pfdcp.py holds
       the far lock points. The pump's note on its static error at the cold crossing has the attempts.
   * - R4-2
     - The model bench dropped every gain count that failed the trim's range check, so with four bands' counts cut to
       about 8 bw_low, bw_high, phase_margin and lock_time read exactly as for a healthy table, also with the nominal
       band untrimmed.
     - Serious
     - Every band is judged as the logic leaves it. A failing count closes the loop at icp 9 (ICP_DEFAULT, with
       cal_fail), and bw_min_mhz, bw_max_mhz and pm_min_deg take that case. The failed readings are counted in
       trim_fail_readings, and the search sweep's in search_trim_fails. A failed trim never asserts lock, so the lock
       time keeps the trimmed outcomes and the row on search_trim_fails holds the others at 0.
     - Own rows trim_readings and search_trims (0 and 0 at tt, slow and fast, `signoff sim signoff/pll.toml model
       --corner C`, schematic blocks, the rows judged at tt and fast). test_failed_trims_close_at_the_default_code in tests/test_model.py, with four
       weak bands (gain counts 7 to 10), the nominal band among them in one variant: bw_min 0.67 MHz and pm_min 44.3 deg
       against 1.94 MHz and 56.6 deg on the healthy table. The note on gain counts that fail the trim.
   * - R4-3
     - Every corner took the two-run substitute, whose agreement row gives the stand-in oscillator the model's K_vco
       and no divider delay. The whole transistor run alone was predicted at 19 to 25 minutes of CPU, and the model's
       block runs before it pushed the bench past its budget.
     - Serious
     - The loop bench makes only the block runs that its preset and its comparison need (model_bench.loop_blocks)
       and then always takes the whole transistor settling run on the extracted bank. The deck solves with KLU and
       steps at most 6 ps. The probe's prediction is printed, and the bench's time-out is 60 minutes from timed
       runs. The substitute stays behind --substitute.
     - Locked row whole_lock_corners (probe_choice 1 at tt, slow and fast) and the rows lock_typical, lock_corners,
       cycles_typical, cycles_corners, power and agreement from the whole runs: lock error 8.55, 2.03 and 18.61 ps, 10 judged cycles of 10, agreement 6.49, 14.41 and 4.24 % and
       9.48 mW at tt, in 1907, 1938 and 1622 s of CPU for the whole runs at tt, slow and fast (CI run of commit
       e11dfd0, schematic blocks, extracted bank). Under CI's load the runs at tt and slow took more than the 30 CPU
       minutes that the specification allows before two runs may serve, and about 23 minutes run with few others
       beside them. tests/test_benches.py
       holds the loop's own block runs. The note on the whole run's CPU has the timed runs.
   * - R4-4
     - The oscillator benches forced vctrl through 5 kohm with nothing else on it, so the varactors' ripple at the
       tank's harmonics moved vctrl freely and every band read about 20 MHz above pll_core's (band 10 at tt 5.0007
       against 4.9804 GHz). The whole deck at tt locked at V_mid + 0.162 V, outside the lock window.
     - Serious
     - Every oscillator bench loads vctrl through vco.control() with pll_lf by instance, as in pll_core. The disabled
       pump and pll_vforce moved band 10 at tt by 0.15 MHz and doubled the bench's CPU, so they are left off. The
       level comes through a 0.5 uH choke with 300 ohm across it,
       since C1 behind R1 (288 ns) would hold any forcing resistor's level tens of mV short after the band table's
       18 ns step (-60.7 mV with 5 kohm).
     - Band 10 at tt with vctrl and C1 preset reads 1.9 MHz above pll_core with the pump disabled at the same 4 ps
       step, against 13.3 MHz before (scripts compare.py and settle.py under build/work/vctrl). The loop's probe
       gives probe_model_offset_mhz -1.15 and lock_offset_from_mid_v -0.057 V at tt, +4.03 MHz and -0.011 V at
       slow, -7.58 MHz and +0.019 V at fast (`SIGNOFF_CORNER=C python3 benches/loop.py --probe-only`, first
       version). Locked row lock_point: -0.044, +0.003 and +0.032 V at tt, slow and fast with pll_lf alone on
       vctrl (CI run of commit e11dfd0). Rows vco_low,
       vco_high, vco_overlap, divider_drive, oxide_oscillator, dead_bands and dead_bands_cold hold at tt, slow and
       fast (`signoff sim signoff/pll.toml vco --corner C`, first version with the pump and pll_vforce on vctrl).
       tests/test_benches.py checks the load on vctrl. Figures in the note on the oscillator benches with vctrl
       unloaded.
   * - R4-5
     - The model's C2 was pll_lf's alone and left out 0.18 to 0.31 pF of the varactors, pll_vforce and pll_cp on vctrl
       (16 to 31 %), about 3 deg of phase margin at slow.
     - Minor
     - An AC run of the model bench at 2 MHz reads the whole capacitance on vctrl less C1's branch, with pll_cp enabled
       and idle, pll_vforce off and pll_osc at the nominal band, and the model takes it as C2. The others read 0.411,
       0.400 and 0.430 pF at tt, slow and fast. pll_lf's own C2 is cut to 0.691 pF at tt (cap_cmim of 21.1 um), so
       the whole is C1/12.00 at tt, C1/12.55 at slow and C1/11.30 at fast.
     - Rows phase_margin (55.37, 54.73 and 54.00 deg), bw_low and bw_high, `signoff sim signoff/pll.toml model
       --corner C`, schematic blocks. tests/test_model.py reads an ideal capacitor back within 1 % through the probe's
       cards in ngspice and refuses a garbled reading. The note on the whole capacitance on vctrl has the attempts.
   * - R4-6
     - The coil's R_s was 4.16 ohm at every temperature. With 1.30 times R_s at 105 C band 31 swings 0.33 V a side at
       slow, below the 0.4 V a side at which the divider bench proved pll_div2.
     - Minor
     - The coil model's resistors follow temperature with aluminium's 3.9e-3 per kelvin from 27 C (the kit gives no
       figure for TopMetal2). The vco bench prints its least and largest swing a side over every band, and the divider
       bench drives pll_div2 at 0.30 V a side and a second chain at 0.54 V. pll_div2's clock switches are 20 um, so it
       counts at the lower drive.
     - tests/test_coil.py reads the written model back from ngspice at three temperatures. Own row divider_drive
       (swing_min_v 0.312 V at slow, `signoff sim signoff/pll.toml vco --corner slow`), rows divider_count and
       crossing_ss_cold_divider, and the dividers at the nine crossings (`python3 benches/crossings.py --blocks
       dividers --no-half-rs`).
   * - R4-7
     - FR-2 still open: thin-oxide devices see up to 1.66 V.
     - Serious
     - The kit's process specification (its Process Control Parameters for NMOS and PMOS) rates the thin-oxide gate
       at 1.65 V from gate to source at 125 C and the other terminals only by breakdown, so every sg13_lv device stays
       held to 1.32 V across any two terminals, the stricter figure. benches/oxide.py scans every such device of a
       deck. pll_vco's varactor slices are PMOS with the well on the coupled node and tap3 at 0.95 vdd. pll_div2's
       clock gates are biased at 0.75 vdd. pll_bank has an NMOS clamp (gate at vdd) between each bit's pull-up and
       its bias resistors and a bleed to vss, drawn. pll_div16 is four current-mode stages and a slow converter to
       CMOS in place of the TSPC stages, and the reference-rate flops are pll_toggle, a static flop with slowed
       edges. pll_cml2cmos's dummy driver carries a 37 fF load.
     - Own rows oxide_oscillator (vco.oxide_v) and oxide_divider (divider.oxide_v) at tt, slow and fast (`signoff sim
       signoff/pll.toml vco --corner C` and `signoff sim signoff/pll.toml divider --corner C`, schematic blocks,
       extracted bank), and the crossings of the dividers and of pll_toggle (`python3 benches/crossings.py --blocks
       dividers pll_toggle --no-half-rs`). Figures in the notes on the oscillator's and the dividers' thin-oxide
       stress. tests/test_oxide.py gives the scan known answers.
   * - R4-8
     - logic_clk's watchdog set lol after 6 or 7 missing logic_clk cycles (7: 4 of 4 runs, 6: 1 of 4) where the
       datasheet gives 8 cnt_clk cycles. The watchdog fired on a heartbeat interval of 9 cnt_clk periods, and the
       heartbeat toggled every second logic cycle, so that is a logic_clk gap of 8 periods, or 7 missing cycles.
       Sampling on one edge moved it by a whole period either way.
     - Minor
     - The heartbeat toggles every logic cycle and is sampled on both cnt_clk edges, each through its own two-flop
       synchroniser. The watchdog counts half cnt_clk periods without a change and sets its stall flag when no
       logic_clk rising edge has come for 9 cnt_clk periods, to within half a period. The datasheet states the gap in
       both units. Attempts and figures are in the note on the watchdog's count.
     - Logic bench logic_clk_seven_missing (lock held and lol low through the gap and the next window at eight phases
       of cnt_clk against the stop) and logic_clk_nine_missing (lock cleared and lol set at four phases, then relock),
       RTL, `python3 benches/logic.py`: failures 0, unknown outputs 0. The former logic fails the first case at 8 of 8
       phases.
   * - R4-9
     - FR-3 still open: at ss, -40 C, 1.14 V with wcs passives bands 29 to 31 did not start from a small kick.
     - Serious
     - The core was mended before (cross-coupled NMOS at 0.2 um, tail mirror at 0.5 um). The vco bench now starts
       every band from a 10 mV kick a side at both edges of the lock window, in one transient an edge with the tank
       held between bands.
     - Locked rows dead_bands and dead_bands_cold: 0 at tt, slow, fast and at the cold crossing, least growth 16.3 %
       a cycle (slow) and 18.6 % at the crossing (`signoff sim signoff/pll.toml vco --corner C`, and `--corner slow
       --at temp=-40 --at vdd=1.14`). tests/test_vco_kick.py holds the judge.
