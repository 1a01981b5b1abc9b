# pll5g: 5 GHz integer-N charge-pump PLL on IHP SG13G2

pll5g is a charge-pump PLL delivered as IP for the fabric clock of a network switch chip. It multiplies a 156.25 MHz
reference by 32 to 5.0 GHz in an LC oscillator, and a CML divide-by-2 hands 2.5 GHz to the fabric. The loop
bandwidth is 2 MHz. It runs from 1.2 V (5 % either way) at -40 to 105 C and is designed at transistor level on IHP
SG13G2. The tank coil is chosen by phase noise with a spiral model of its own, and the oscillator has a 5-bit band
bank, the one drawn block, laid out in Magic from a script. The calibration logic pll_ctrl chooses the band and
trims the pump current from the oscillator's measured gain at every start.

```
 ref_in -> pll_pfd -> pll_cp -> pll_lf --+--> vctrl -> pll_osc (pll_vco + pll_bank + coil) -> pll_div2 --+--> pll_cml2cmos -> clk_out 2.5 GHz
    |         ^          ^ icp[4:0]      |                   ^ band[4:0]                              +--> pll_div16 (CML) --+
    |         +----------+---------------+-- fb 156.25 MHz <-+--------------------------------------------------------------+
    |                    |       pll_vforce (V_lo, V_mid, V_hi) <-- frc_*                fb -> pll_toggle -> cnt_clk (f_vco/64)
    +-> pll_toggle -> logic_clk 78.125 MHz -> pll_ctrl (pd, cp_en, frc_*, band, icp)      pll_bias feeds every analog block
```

## Results

Every figure comes from ngspice on the schematics with the extracted bank (pll_bank is the one drawn block), from the
loop model fed by block runs at the same corner, from the bank's extracted layout alone, or from the RTL, as the
source column says. The source names the bench of
`signoff/pll.toml` that printed it (loop and model both run `benches/loop.py`, the model bench stopping after the
model's figures).

| Row | Figure at tt / slow / fast | Limit | Source and run |
|---|---|---|---|
| lock_typical, lock_corners | 8.55 / 2.03 / 18.6 ps | at most 100 ps | schematic blocks, extracted bank, loop, whole transistor settling run |
| cycles_typical, cycles_corners | 10 / 10 / 10 | 10 | schematic blocks, extracted bank, loop, ten cycles of the whole run with the reference 300 ps late |
| power | 9.48 mW | at most 36 mW at tt | schematic blocks, extracted bank, loop, pll_core in lock |
| agreement | 6.5 / 14.4 / 4.2 % | at most 20 % | model against the whole transistor settling run, loop |
| whole_lock_corners | whole run (1) at every corner | 1 | loop |
| lock_point | -0.044 / +0.003 / +0.032 V | within 0.15 V of V_mid | schematic blocks, extracted bank, loop's probe of the whole deck |
| bw_low | 1.68 / 1.55 / 1.80 MHz | at least 1.4 MHz | model, bench model |
| bw_high | 2.20 / 2.24 / 2.32 MHz | at most 2.6 MHz | model, bench model |
| phase_margin | 55.6 / 55.1 / 54.4 deg | at least 50 deg | model, bench model |
| search_window | 0.103 / 0.111 / 0.104 V | at most 0.15 V | model, bench model |
| lock_time | 70.9 / 70.9 / 70.9 us | at most 80 us | model, bench model |
| spur, spur_stretch | -79.1 / -77.4 / -80.2 dBc nominal | at most -42 (-45) dBc | schematic, pfdcp, referred to the oscillator |
| static_phase | 12.7 / 13.9 / 10.4 ps nominal, at most 23.1 / 24.6 / 22.0 ps over ten mismatch samples | at most 60 ps | schematic, pfdcp, every pump code across V_mid +/- 0.15 V |
| static_phase_cold | 6.7 to 32.5 ps over ten mismatch samples at ss, -40 C, 1.14 V, wcs | at most 60 ps | schematic, pfdcp |
| vco_low | 4.184 / 4.112 / 4.203 GHz | at most 4.9 GHz | schematic blocks with the extracted bank, vco |
| vco_high | 5.336 / 5.434 / 5.182 GHz | at least 5.1 GHz | schematic blocks with the extracted bank, vco |
| vco_overlap | 26.2 / 29.5 / 26.7 MHz | at least 10 MHz | schematic blocks with the extracted bank, vco |
| dead_bands, dead_bands_cold | 0 / 0 / 0, and 0 at ss, -40 C, 1.14 V, wcs | 0 | schematic blocks with the extracted bank, vco, every band from a 10 mV kick at both window edges |
| bank_ratio | 3.08 / 3.25 / 2.90 | at least 2.5 | extracted layout, bank (signoff/bank.toml) |
| logic_failures, logic_checks, logic_unknown | 0 failed of 442 checks, 0 unknown outputs | 0, at least 20, 0 | RTL in Icarus 13 under cocotb, logic |
| divider_count (own) | 0.0008 / 0.0007 / 0.0007 input periods | at most 0.5 | schematic, divider, 4.3 to 6 GHz at 0.30 V a side |
| crossing_ss_cold_divider (own) | 0.0014 input periods at ss, -40 C, 1.14 V | at most 0.5 | schematic, divider |
| divider_drive (own) | 0.456 / 0.306 / 0.523 V a side | at least 0.30 V | schematic blocks with the extracted bank, vco, least swing over every band |
| oxide_oscillator (own) | 1.268 / 1.228 / 1.312 V | at most 1.32 V | schematic blocks with the extracted bank, vco |
| oxide_divider (own) | 1.257 / 1.193 / 1.314 V | at most 1.32 V | schematic, divider |
| trim_readings, search_trims (own) | 0 / 0 / 0 and 0 / 0 / 0 gain readings that fail the trim | 0 | model, bench model, bandwidth and search sweeps |
| coil | 2 turns, 270 um, L_s 1.199 nH, Q 9.1 at 5 GHz, R_s following temperature | L_s 1.10 to 1.20 nH | model, `make coil` |
| jitter, jitter_stretch | 0.57 ps at tt (estimate) | at most 1.5 (1.2) ps | model, bench model, from .noise of the blocks and the oscillator's impulse sensitivity (schematic blocks, extracted bank) |
| flow_setup, flow_hold | 0.530 ns, 0.097 ns, worst of slow and fast | at least 0 | stock ORFS flow on pll_ctrl, bench flow |
| flow_route | 0 violations | 0 | stock ORFS flow, bench flow |

All figures were read from one `signoff run signoff/pll.toml` and one `signoff run signoff/bank.toml` in a clean
clone of commit e11dfd0 (CI, 8 cores, empty HOME, 104 minutes), whose static_phase rows ran ten mismatch
samples a corner, except the coil's (`make coil`). The loop rows come from the whole transistor settling run at
every corner, on the schematic blocks with the extracted bank. The datasheet gives the details, the block figures
and the CPU of every bench.

In that run bank and pll both ended SIGNOFF PASS: every row of the specification's tables and every own row was met, and each planted fault of pll moved its row (bw_low 0.99 / 0.93 / 1.07 MHz with the pump's bias diode at four fingers, phase_margin 37.1 / 33.1 / 40.0 deg with R1 at twice its length, 26 logic failures under the trim-rounding bug). On another machine the same commit failed, because three pfdcp samples at fast passed the bench's 12-minute time-out. Commit 0c709af gives pfdcp 25 minutes, runs no oscillator transients in a mismatch sample and solves the lock-point transients with KLU. Its clean clone's CI run ended SIGNOFF PASS for bank and pll in 92 minutes (the pll benches 64 minutes, their faults 27 minutes), with the same figures but for the static phase samples, which moved by up to 0.38 ps (the worst cold sample 32.53 to 32.73 ps). That is still over the 80 minutes aimed at. `signoff/pending`, which CI prints, lists what is still open with its reason: the second reference rate
and fractional mode, and the drawn oscillator core, which no configuration includes yet. The open findings of the
last design review are listed in doc/design_review.rst.

## Set-up

The project needs the tools of the chip machine on its path: ngspice 45, xschem, Magic, Icarus Verilog 13, Yosys
and OpenROAD with the ORFS flow under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11, and `signoff`, the project's sign-off command. `make lock` and `make test` install the packages of
requirements.txt themselves. Only a last line
of `SIGNOFF PASS` from `signoff run` means signed off.

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages of requirements.txt, builds every netlist, the coil model and the bank's layout, then runs the closed loop at the typical corner (`signoff sim signoff/pll.toml loop --corner tt`, the whole transistor settling run, about 40 minutes of CPU) |
| `make test` | installs the packages, builds everything, the bank's layout and its extraction among it, and passes the Python tests |
| `make layout` | draws pll_bank in Magic (build/layout/pll_bank.gds) and writes the extracted netlist that the benches simulate |
| `signoff run signoff/bank.toml` | the bank's own sign-off: DRC, LVS, extraction and bank_ratio at the three corners, and its layout fault |
| `signoff run signoff/pll.toml` | the whole sign-off: every bench at the typical, slow and fast corners against the locked limits |
| `make plots` | the tuning curves, the bank's layout picture, phase noise by source at tt, and the lock transient with the model's response from a whole transistor settling run at tt (about 45 minutes of CPU) |
| `make osc-tables` | regenerates the logic bench's oscillator tables from the vco bench at tt, slow and fast |
| `make logic` | the logic's self-checking bench |
| `make flow` | pll_ctrl through the stock ORFS flow at the slow and fast corners (about 7 minutes on two cores) |
| `make crossings`, `make model-crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives, and the model at the gain trim's two crossings (about an hour of CPU) |
| `make bringup` | closes the loop with behavioural stand-ins and then puts the transistor cells in one at a time |

.ci/run installs the packages, runs `make test`, prints `signoff/pending` and runs `signoff run` on each
configuration in signoff/.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf schematics and symbols (xschem) |
| layout/ | pll_bank's Magic script and the scripts that finish its GDS, merge its extracted fingers and draw its picture |
| rtl/ | pll_ctrl and its package of constants (SystemVerilog) |
| spice/ | levels above the leaves (pll_osc, pll_div16, pll_core) and the behavioural stand-ins used for bring-up |
| benches/ | ngspice decks and bench scripts |
| model/ | Python: coil model, loop model, calibration model, measurement code |
| tests/ | pytest, the logic's cocotb bench in tests/logic, inputs in tests/cases, planted faults in tests/faults |
| signoff/ | configuration, copy of the locked limits, pending list |
| doc/ | datasheet, design review, notes on design failures, plots |
