# Ring rail sensitivity above its target

## Symptom

The first ring stage moved its frequency by 1.9 % for 1 % of VRING (ring bench at tt, VCTRL 0.325 V), against
a target of 0.5 %/%.

## Cause

Two elements tied the frequency to the rail. The always-on footer was an NMOS with its gate on VRING, so its
current rose with the rail and sped up the starved falling edges instead of letting them slow down. The main
pull-up PMOS was strong next to the cross-coupled pair, so the unstarved rising edges set most of the period.
Moving the rail of one device group at a time showed the main pull-ups adding about +2.0 %/%, the always-on
footer +0.46 %/% and the cross-coupled PMOS about -0.5 %/%.

## Fix

The always-on footer became a resistor from the shared source node to VSS, which carries no rail-driven gate.
The cross-coupled inverters were made as strong as the main inverters, so that every edge has to overcome a
latch whose strength grows with the rail. The main pull-up was then sized against that latch (60 fins at
20 nm), which sets the balance. The bench now reads 0.31 %/% at tt.
