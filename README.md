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

Every figure below comes from the schematic netlists (transistors with junction areas and estimated
wire loads), simulated by the project's benches under `signoff`. The ring, divider, pump and loop
rows are from one `signoff run signoff/aucqua.toml` of commit 2820815 in a fresh clone; each figure
is the worst over the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold), at the corner named.

| Row of the specification | Limit | Worst figure | Bench |
|---|---|---|---|
| 1, ring range: lowest frequency | at most 3.0 GHz | 2.552 GHz (ff_hot) | ring |
| 1, ring range: highest frequency | at least 4.0 GHz | 4.428 GHz (ss_hot) | ring |
| 1, overlap of adjacent bands | at least 20% of a step | 248% (ss_hot) | ring |
| 5, reference spur | at most -35 dBc | -57.4 dBc (ss_hot) | pump |
| 7, quadrature error at 2.0 GHz, worst of 20 seeds | at most 3 degrees | 1.22 degrees (ss_cold) | divider |
| divide-by-two, lowest input | at most 3.0 GHz | 2.0 GHz, the search floor | divider |
| divide-by-two, highest input | at least 4.0 GHz | 7.875 GHz (ss_cold) | divider |
| 8, power from VDD in lock | at most 20 mW at tt | 2.20 mW, of which 0.35 mW in the pass device | loop |
| lock at tt (lock_typical) | spread at most 10 ps | 2.08 ps | loop |
| lock at every corner (lock_corners) | spread at most 10 ps | 1.47 to 5.52 ps at four corners, 185 ps at ff_cold (unmet) | loop |
| edge count in lock (lock_count) | 0 | 0 at every corner | loop |
| correction of the right sign (lock_sign) | 1 | 1 at four corners, 0 at ff_cold (unmet) | loop |

At ff_cold the pump drained VCTRL from 335 to 52 mV as soon as it was enabled, before any REF
edge, so the loop started 2 ns out and had not settled within the run. Its cause is not found yet,
and both rows stand in signoff/pending (doc/failures/loop-ff-cold-enable.md). The closed loop at
tt with the lock transient is in doc/plots/lock_transient_tt.png, and the ring's bands at every
corner in doc/plots/ring_tuning.png.

The rows that the loop model, the control logic and its flow will judge (lock time, bandwidth,
phase margin, random and supply-induced jitter, model agreement, logic bench, reset, slack and
routing) are not built yet and stand in signoff/pending, with the four planted faults, which are
not written yet. The regulator's supply rejection with the ring as its load, run outside CI, is in
doc/regulator.md.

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
On 8 cores it took about 41 minutes, 40 of them in the benches. The closed-loop bench alone takes
28 to 30 CPU minutes at each corner.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and the device symbols, netlisted into build/cells by make |
| spice | hand-written levels above the leaves (ring, div2, divn, outputs, aucqua) |
| benches | bench scripts run by signoff, their measurement code, and the study configuration |
| signoff | aucqua.toml, the locked limits copy, and the pending list |
| doc | datasheet, block notes, design review, failure notes, plots |
| tests | tests of the measurement code, with their cases |
