# pll5g: 5 GHz integer-N charge-pump PLL on IHP SG13G2

pll5g is a charge-pump PLL delivered as IP for the fabric clock of a network switch chip. It multiplies a 156.25 MHz
reference by 32 to 5.0 GHz in an LC oscillator, and a CML divide-by-2 hands 2.5 GHz to the fabric. The loop
bandwidth is 2 MHz. It runs from 1.2 V (5 % either way) at -40 to 105 C and is designed at transistor level on IHP
SG13G2. The tank coil is chosen by phase noise with a spiral model of its own, and the oscillator has a 5-bit band
bank that the on-chip logic is meant to calibrate at every start.

```
 ref_in -> pll_pfd -> pll_cp -> pll_lf --+--> vctrl -> pll_osc (pll_vco + pll_bank + coil) -> pll_div2 --+--> pll_cml2cmos -> clk_out 2.5 GHz
    |         ^          ^ icp[4:0]      |                   ^ band[4:0]                              +--> pll_cml2cmos -> pll_div16 --+
    |         +----------+---------------+-- fb 156.25 MHz <-+------------------------------------------------------------------------+
    |                    |       pll_vforce (V_lo, V_mid, V_hi) <-- frc_*                fb -> pll_tspc_div2 -> cnt_clk (f_vco/64)
    +-> pll_tspc_div2 -> logic_clk 78.125 MHz -> pll_ctrl (not built yet)        pll_bias feeds every analog block
```

## Results

Every figure comes from ngspice on the schematics (no block is drawn yet) unless the row says otherwise. The run
column names the bench and corner; the sign-off benches run under `signoff run signoff/pll.toml`, the design decks
under `python3 benches/run_deck.py`. CPU times are of one core.

| Row | Figure | Limit | Source and run |
|---|---|---|---|
| lock_typical | 38.8 ps largest phase error over the last ten cycles | at most 100 ps | schematic, `benches/loop.py` at tt (whole transistor settling run) |
| lock_corners | 38.8 / 51.9 / 67.4 ps at tt / slow / fast | at most 100 ps | schematic, `benches/loop.py` at each corner |
| cycles_typical, cycles_corners | 10 of 10 at tt, slow and fast | 10 | schematic, `benches/loop.py`, ten cycles with the reference 300 ps late |
| power | 9.0 mW at tt (7.6 slow, 10.2 fast) | at most 36 mW | schematic, `benches/loop.py`, pll_core in lock |
| vco_low | 4.482 / 4.376 / 4.578 GHz at tt / slow / fast | at most 4.9 GHz | schematic (bank not drawn yet), `benches/vco.py` |
| vco_high | 5.878 / 5.921 / 5.812 GHz | at least 5.1 GHz | schematic, `benches/vco.py` |
| vco_overlap | 28.6 / 24.0 / 36.5 MHz | at least 10 MHz | schematic, `benches/vco.py` |
| coil | 2 turns, 270 um, L_s 1.199 nH, Q 9.1 at 5 GHz | L_s 1.10 to 1.20 nH | model, `make coil` |
| bw_low, bw_high, phase_margin, jitter, search_window, lock_time | not built | | the loop model is not built yet |
| spur, static_phase | not built | | the PFD and pump bench is not built yet |
| agreement | not built | | needs the loop model |
| logic and flow rows | not built | | pll_ctrl is not built yet |

The loop figures come from one run of `SIGNOFF_CORNER=C python3 benches/loop.py` at each corner, which is the command
that `signoff` runs as the bench loop. It took 782, 977 and 1002 s of CPU at tt, slow and fast. The timed probe
chose the whole transistor settling run at every corner. The vco bench took 226, 156 and 160 s.

Rows of the specification that are not met or not built yet are listed, each with its reason, in `signoff/pending`,
which CI prints. Until every one of them is closed the sign-off ends SIGNOFF OPEN, not SIGNOFF PASS.

## Set-up

The project needs the tools of the chip machine on its path: ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 with the packages of requirements.txt, and `signoff`, the project's sign-off command. Only a last line
of `SIGNOFF PASS` from `signoff run` means signed off.

| Command | What it does |
|---|---|
| `make lock` | builds every netlist and the coil model, then runs the closed loop at the typical corner (`signoff sim signoff/pll.toml loop --corner tt`, about 13 minutes of CPU) |
| `make test` | builds everything and passes the Python tests |
| `signoff run signoff/pll.toml` | the whole sign-off: every bench at the typical, slow and fast corners against the locked limits |
| `make plots` | the tuning curves and the lock transient (minutes of CPU each) |
| `make bringup` | closes the loop with behavioural stand-ins and then puts the transistor cells in one at a time |

.ci/run installs the packages, runs `make test`, prints `signoff/pending` and runs `signoff run` on each
configuration in signoff/.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf schematics and symbols (xschem) |
| spice/ | levels above the leaves (pll_osc, pll_div16, pll_core) and the behavioural stand-ins used for bring-up |
| benches/ | ngspice decks and bench scripts |
| model/ | Python: coil model, measurement code |
| tests/ | pytest, with inputs in tests/cases |
| signoff/ | configuration, copy of the locked limits, pending list |
| doc/ | datasheet, design review, notes on design failures, plots |
