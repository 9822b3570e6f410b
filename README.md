# Aucqua

Aucqua is a 1.5 to 2.0 GHz quadrature clock PLL with its own ring-rail regulator, for the physical
layer of a wide stacked-memory interface on a logic base die. It is built in ASAP7 low-threshold
FinFETs (`nmos_lvt`, `pmos_lvt`) for 0.7 V +-5% and -40 to 125 C, and locks to a 250 MHz reference.

A three-stage pseudo-differential ring runs at 3.0 to 4.0 GHz on a 0.55 V rail made by its own
low-dropout regulator from the chip's bandgap voltage, so controller noise on the shared 0.7 V rail
reaches the oscillator only through the regulator's rejection and the ring's own low rail
sensitivity. The ring drives the dynamic-latch divide-by-two of *A novel wideband low phase noise
2:1 frequency divider* (Section 2), which gives the four quadrature phases, and a TSPC divider of 6
to 8 after *A High-Speed Programmable Frequency Divider for a Ka-Band Phase Locked Loop-Type
Frequency Synthesizer in 90-nm CMOS* (Section 2). Level-restoring buffers bring the phases to the
0.7 V rail, each into a 20 fF spine stub.

```
 VDD 0.7 V (shared)                                     VRING 0.55 V (regulated)
 VBG --> ldo ------------------------------------------> ring --CKP,CKN--> div2 --I,IB,Q,QB--> outputs --> CKI CKIB CKQ CKQB
          ^ IBL                                         ^VCTRL ^BAND      |  I                           CNT (count clock)
 bias ----+- VBP,VBN (ICP) --> cp --> lpf R,C1,C2 ------+                 v
   +---- VPRE (PRE_SEL) ----------------> lpf presets                   divn /6 /7 /8 --> outputs --> DIV
 REF -------------------------------> pfd <-------------------------------------------------------- DIV
                                       +- UP,UPB,DN,DNB --> cp
```

## Results

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the
benches' printed figures. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints.

## Commands

On a fresh machine with the tools installed (ngspice, xschem, signoff, the ASAP7 kit under
`PDK_ROOT`) and Python 3 with NumPy, SciPy, matplotlib and pytest:

| Command | What it does |
|---|---|
| `make loop` | netlists the cells, runs the closed loop in transistors at tt through `signoff sim`, prints its figures and writes build/lock_transient.png |
| `make test` | netlists the cells, runs the measurement code's tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |

`.ci/run` installs the Python packages and Debian tools that the project uses and runs `make test`.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and the device symbols, netlisted into build/cells by make |
| spice | hand-written levels above the leaves (ring, div2, divn, outputs, aucqua) |
| benches | bench scripts run by signoff, their measurement code, and the study configuration |
| signoff | aucqua.toml, the locked limits copy, and the pending list |
| doc | datasheet, block notes, design review, failure notes, plots |
| tests | tests of the measurement code, with their cases |
