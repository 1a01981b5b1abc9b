# Logic bench: COUNT read on a window that held only part of the shift

## Failure

After the oscillator tables were regenerated for the mended core, the logic bench (`python3 benches/logic.py`) gave
one failure in 386 checks, `count_register: COUNT 3 at +4 counts`. The tables before the change gave none.

## Cause

The case moves the plant's lock point by 4 counts in lock and expects COUNT to read the shift when lol is set. Its
plant settled with a 0.1 us time constant, so the first lock window after the shift lost about 0.25 counts to the
settling (the window is 1.64 us). Since the slip sum of the lock check sets lol as soon as 3 counts have slipped,
that first window can end the lock by itself, and whether it reads 3 or 4 depends on the count phase that the table
happens to give. The old tables gave 4 by chance. The logic did what it is designed to do, and COUNT held the count
of the window that set lol.

## Fix

The case's plant settles with a 0.01 us time constant, so the first window after the shift holds the whole shift, as
the case intends. The logic bench then passed with 0 failures in 386 checks on the new tables (`python3
benches/logic.py`). The logic is unchanged.

## Again on the tables of the PMOS varactor slices

The tables regenerated after the varactor slices became PMOS gave `count_register: COUNT 253 at -4 counts`, one failure in 386 checks. The plant settled fast enough, but the case set the shift at an arbitrary time, so the window running at that moment held only part of it, and with -3 counts the slip sum already ended the lock. The case now waits for a lock window to open (pll_ctrl's window_run rising) before it moves the lock point, so the window that ends the lock holds the whole shift. The logic bench then passed with 0 failures in 386 checks (`python3 benches/logic.py`). The logic is unchanged.
