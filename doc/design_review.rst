Design review
=============

The architecture was reviewed before design work by reading it against the specification, and again later for a second set of
cases. Each row below is a fault that was shown with a concrete failing case. The last column names the test or run that
covers the fix in this repository, or says plainly that nothing covers it yet. The row numbers are the review's own.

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
     - Not covered yet. The logic and the model are not built; both stand in signoff/pending.
   * - DR-2
     - With even counts the gain count is off by up to 4, the pump code comes out 19 % high at the fast corner and the
       bandwidth reaches 2.63 MHz.
     - Serious
     - One-count resolution as DR-1, and a per-corner bandwidth budget.
     - Not covered yet (logic bench, model rows bw_low and bw_high are pending).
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
     - benches/loop.py presets from its own oscillator sweep at each corner and refuses a preset outside the window.
       The model's calibration does not exist yet, so it does not pick the band.
   * - DR-5
     - 150 ps of reset overlap taken at typical grows to about 180 ps at the slow corner, and the static phase error
       budget sums to 65 ps.
     - Serious
     - Reset delay sized for 150 ps at the slow corner, and up/down mismatch within 20 %.
     - The PFD's design deck benches/tb_pfd.sp measures the overlap at every corner. The pfdcp bench with mismatch
       samples is not built yet.
   * - DR-6
     - Ten cycles started exactly in lock carry zero net charge, so drift sets the sign and a working loop can score
       below ten.
     - Serious
     - The ten cycles start from lock with the reference 300 ps late, and a cycle counts when it has 32 oscillator
       cycles and a net pump charge of the sign of the error less the static error.
     - benches/loop.py at typical (row cycles_typical), and tests/test_measure.py, where the judge scores 0 with UP and
       DN swapped.
   * - DR-7
     - Separate oscillator runs and a 38-minute loop bench break the CPU budget, while a fitting whole transistor run
       would be refused by a fixed choice of the substitute.
     - Serious
     - One oscillator transient that steps band and vctrl, a phase-domain substitute with no 5 GHz node, and a timed
       probe of the whole deck that chooses.
     - benches/vco.py (one transient a corner) and benches/loop.py, which prints the probe's CPU per time point and
       its choice. The whole transistor run was chosen at every corner in the datasheet's runs. The substitute was
       run once at tt with `--substitute` (lock error 39.0 ps, 10 of 10 cycles, 668 s of CPU, schematic).
   * - DR-8
     - The closed-loop bandwidth is 3.30 MHz where the open-loop crossover is 2.00 MHz, so a -3 dB reading fails
       bw_high everywhere.
     - Minor
     - Bandwidth means the open-loop unity-gain frequency.
     - Not covered yet (the model is not built).
   * - DR-9
     - Bands read at V_lo and V_hi, which move with the corner, overstate the overlap at slow.
     - Minor
     - Bands are read at V_mid +/- 0.15 V.
     - benches/vco.py.
   * - DR-10
     - The hazard is pll_div2 failing on a band that the search visits, which corrupts a count.
     - Minor
     - pll_div2 is designed for 6 GHz at the slow corner, the first TSPC stage for 3 GHz.
     - benches/tb_div.sp at the slow corner (run by hand, see the datasheet).
   * - DR-11
     - A stopped reference leaves lock high while vctrl runs to 0 V.
     - Minor
     - A watchdog on cnt_clk clears lock and sets lol after 8 cycles without logic_clk.
     - Not covered yet (the logic is not built).
   * - DR-12
     - A lock count of 256 reads 0 in the 8-bit COUNT register.
     - Minor
     - COUNT holds the count less 256, signed and saturating.
     - Not covered yet (the logic is not built).
   * - DR-13
     - A gain of zero or of the wrong sign divides by zero or less in the trim and never sets cal_fail.
     - Minor
     - The gain count is range-checked before the division.
     - Not covered yet (the logic is not built).
   * - R2-1
     - With lock high, a stopped oscillator or divider stops cnt_clk, so no count window ends. Lock stays high and lol
       low, and an oscillator that never starts leaves calibration busy for ever without cal_fail. The cnt_clk watchdog
       can't see it.
     - Serious
     - A time-out in the clk domain on a fresh count acknowledgement, which clears lock and sets lol in lock and ends
       calibration with cal_fail. The logic bench stops cnt_clk during calibration and in lock.
     - Not covered yet (the logic is not built). The rule and the two cases stand in signoff/pending.
   * - R2-2
     - V_hi - V_lo follows 1/(mu R). At ss, 105 C with res bcs it grows to about 0.51 V, the gain count to 62, and an
       oscillator gain 7 % high makes the gain count exceed 66 and sets cal_fail on a working chip. A gain of
       400 MHz/V would need a pump current of 6 I_u, below the old minimum of 8 I_u.
     - Serious
     - The pump's minimum is lowered to 5 I_u, I_cp = (5 + icp) I_u, and the trim becomes icp = round(K_t / dn) - 5
       with the gain-count limits widened to match. The ss, 105 C, res bcs crossing is added to the budget.
     - pll_cp is built with the 5 I_u minimum (benches/tb_cp.sp: 26.9 uA at code 0, tt). benches/tb_vforce.sp
       on the schematic gives V_hi - V_lo of 0.410 V at the crossing against 0.375 V at the slow corner, so the
       crossing is the worst case, though less far out than the estimate. The widened limits and the model's
       calibration at the crossing are not built yet and stand in signoff/pending.
