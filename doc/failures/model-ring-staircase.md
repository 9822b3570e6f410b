# Model: noisy local Kvco from the ring staircase

## Symptom
The first model bench at tt gave a local Kvco at the lock point of 1.37, 2.38 and 2.64 GHz/V at
N = 6, 7 and 8, and bandwidths of 14.2 to 20.7 MHz for one and the same trim. The tuning curve of
band 22 rose by 54, 41, 48, 39, 38, 40, 36, 56 and 52 MHz over successive 25 mV steps, an
alternation of about 8 MHz on a curve that should be smooth.

## Cause
A transient of band 22 at tt at six fixed values of VCTRL (0.300 to 0.375 V), each measured over
nine ring cycles, gave 3.447, 3.469, 3.491, 3.515, 3.540 and 3.591 GHz, a slope of 1.73 to
2.06 GHz/V. The staircase had read 3.441, 3.477 and 3.533 GHz at 0.300, 0.325 and 0.350 V. The
points at 0.325 V came from the coarse run, in which the band changes every third point, and a
staircase of band 22 alone showed the first point after a switch about 10 MHz off. Mixing the
coarse run's preset points with the dense run's points put that error into every third slope.

## Fix
The dense run takes every grid level of its bands itself, and each band starts with a point that
is thrown away. The rail sensitivity is taken against a nominal point of the same run, after a
discarded one. The coarse run now serves only the bands that are not measured densely. With the
fix the local Kvco at tt is 1.54 to 2.14 GHz/V at the three ratios and follows the curve's own
slope (`signoff sim signoff/aucqua.toml model --corner tt`, schematic).
