# Divide-by-two I-Q skew above its budget

## Symptom
The first div2 and lvlup, with 4-fin latch devices (8 fins on the clock switch) and 12-fin buffer
inputs, gave an I-Q skew sigma of 1.57 ps over the 20 mismatch seeds at tt, driven from a pulse clock.
The budget for the whole path, ring included, is 1.1 ps, and the worst seed was already 2.5 degrees
before any ring skew was added.

## Cause
A run with a 10 mV offset on one device at a time showed that the rising output edge of each latch
carries most of the skew. The clocked PMOS load turns on at a clock level set by its threshold, so its
offset moves the edge by about the offset over the clock slew (1.25 ps per 10 mV), and the hold device
that still holds the node low fights it by as much again. The buffer input device added 1.0 ps per
10 mV.

## Fix
The latch loads and input pair went to 10 fins, the clock switch to 20 and the hold pair to 5 (half the
load, so that it fights the rising edge less). The buffer input devices went to 24 fins and its output
PMOS to 20. The latch was first taken to 16 fins, which gave 0.48 ps from the pulse clock, but its
clock load then held the ring below 4.0 GHz at ss_cold, so 10 fins was kept as the balance between
skew and ring load. Driven from the transistor ring, with every device mismatched, the skew sigma is
now 0.70 to 0.92 ps and the worst of the 20 seeds 0.91 to 1.22 degrees over the five corners.
