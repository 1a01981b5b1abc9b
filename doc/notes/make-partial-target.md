# Makefile: a failed coil run left its model behind

## Failure

On a machine without matplotlib, `make all` stopped in the coil recipe with an import error, but
build/spice/pll_coil.spice had already been written, because model/coil.py writes the pi model before it draws
doc/plots/coil_fom.png. The next `make all` said there was nothing to do, and every bench would have run with a model
whose recipe never finished.

## Fix

The Makefile declares `.DELETE_ON_ERROR`, so make removes the target of any recipe that fails. After the packages of
requirements.txt were installed, `make coil` rebuilt the model and its plot.
