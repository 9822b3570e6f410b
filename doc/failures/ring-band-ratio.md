# Ring band range too narrow

## Symptom

After the rail fix the ring with 40 nm main and cross-coupled devices reached only 1.43 to 1.55 between band 31
and band 0, and the top band ran 3.7 GHz at VCTRL 0.325 V at tt. The corners move the frequency by about -22 %
(ss_hot) to +37 % (ff_cold), so the range could not cover 3.0 to 4.0 GHz at every corner.

## Cause

The stronger cross-coupled pair loaded each output with about 50 fF of gate capacitance at 40 nm, next to 34 fF
of band capacitors, so the switched share of the load was too small and the unloaded ring too slow.

## Fix

The main and cross-coupled inverters moved to the minimum length of 20 nm, which halves their gate capacitance
for the same drive. The footers and the bleeder keep 40 nm, since they carry the control current and do not
load the outputs. The band unit is 2.14 fF with no fixed load capacitor. The bench now gives 1.87 to 5.31 GHz
at tt and 1.47 to 4.43 GHz at ss_hot.
