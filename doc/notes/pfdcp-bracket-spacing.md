# pfdcp: a lock-point bracket next to an offset already run

## Failure

With the longer DN mirror in pll_cp, mismatch sample 9 at the slow corner (`signoff sim signoff/pll.toml pfdcp
--corner slow`, schematic) gave no static phase error. At code 31 and V_mid + 0.15 V its lock point lies about
+29 ps from the feedback edge, just past the bench's last offset at that level. The bracket run that follows put one
offset 0.8 ps from the one already run, and the curve's local slope, taken over those two points, fell to almost
nothing. The allowance of the two windows follows that slope, so it shrank to 0.016 fC, the two windows differed by
0.059 fC, and the run stopped.

## Cause

The bracket skipped only offsets within 0.1 ps of one already run. A cycle's offset reading scatters by up to 1.5 ps
(SCATTER), so two requested offsets that close carry scatter, not slope.

## Fix

A bracket offset must lie more than 2 ps (BRACKET_SPACING) from every offset already run at that code and level.
Where fewer than two offsets remain, the half-width bracket is run as before. tests/test_pfdcp.py has a lock point
0.8 ps beyond the last offset, which fails with the old rule, and a lock point far outside on the other side. A copy
of the bench with the same rule gave 41.42 ps for sample 9, schematic.

## Offsets run before the bracket, judged again

In the CI run of the mended pump and detector, mismatch sample 1 at the fast corner gave no figure either. At code 0
and V_mid - 0.15 V its lock point lies near -37 ps, outside the window's offsets. The offset at -27.2 ps held its
windows to 0.264 and 0.288 fC, an alternation from the feedback's divide-by-2 stage, and they agreed within the
0.024 fC that the first run's slope allowed. The bracket's points beside it then lowered the curve's local slope
there, the allowance fell to 0.023 fC, and the final check stopped the run.

Every offset is now judged again on the whole curve once a bracket has run, and one whose windows no longer agree is
held longer, as in the first run. tests/test_pfdcp.py has a convex curve on which the windows at -30 ps agree on the
first run and not after the bracket. It fails on the bench before the change and passes after it.
