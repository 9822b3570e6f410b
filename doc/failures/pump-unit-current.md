# Bias: unit current outside 5 to 7.5 uA at the fast corners

## Symptom
The first bias forced VBG across the preset string with single PMOS sources of 40 nm. IBL was
6.27 uA at tt and 7.81 to 7.91 uA at ff_cold and ff_hot, above the 7.5 uA bound.

## Cause
A unit current of VBG over a resistor follows the resistor spread alone, which is ±20%, so the bound
of 5 to 7.5 uA leaves no room at all. The string source works with 0.22 to 0.29 V across it while
the copies see about 0.4 V, and the poor output resistance of a single device added 2 to 7%.

## Fix
Every unit source and copy is a stack of two 40 nm devices, which brings the copy error to about 2%.
A resistor from VDD to the string top (RX, 212.7k) takes a little current from the source as the
supply rises, so the slow corners (low supply, high resistance) gain about 3% and the fast corners
lose about as much. IBL is now 5.1 to 5.2 uA at ss and 7.3 uA at ff.
