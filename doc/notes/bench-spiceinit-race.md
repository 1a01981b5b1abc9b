# Benches: OSDI models missing in parallel runs

## Failure

The kick bench runs several ngspice decks at once from one Python process. One run in 64 stopped at once with `Unknown model type pspnqs103va` and `Unable to find definition of model ... sg13g2_lv_nmos_psp`, although the same deck ran alone without fault.

## Cause

benches/spice.py rewrote build/ngspice/.spiceinit before every run. A run that started while another thread was writing the file read it empty or cut short, so the kit's OSDI libraries were never loaded.

## Fix

The file is now written only when its text changes, and then to a spare file that replaces it in one step, so a reader sees either the old file or the new one whole. The 64 runs of each kick bench corner since then all loaded their models.
