# Pump fault past the fault stage's time-out

## Symptom

In the CI run the fault stage ended in an error: the planted DN source at five fingers had not finished after 60 minutes. Its reruns read 227 to 255 ps of static phase error against 60, so the fault was being caught, only too slowly.

## Cause

The fault aimed at static_phase, the one row with mismatch samples. Signoff reruns a fault's row at every corner with two jobs, so the fault stage had 33 pfdcp runs of about 3.5 minutes each to make.

## Fix

The pump's fault in CI is now the ib diode drawn with four fingers, which halves I_cp at every code. The model bench judges it through bw_low (0.95 MHz against 1.4 at slow with the fault applied, schematic). The DN-source fault stays in signoff/pll.toml and runs with the release sign-off.
