# Random jitter

The random jitter of the outputs is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so every source is measured as a density with `.noise` at bias
points taken from a transient, or as a timing error per edge, and carried to the output through the
sampled loop at the lock point. The model bench (benches/model_bench.py) makes every measurement at
its own corner from the corner's header and the schematic netlists, then prints `rj_ps` for each
ratio and the worst of them, with each source's share at the worst ratio. No figure on this page
comes from the jitter of a noiseless transient.

## Loop shaping

Every source is written as a one-sided timing density S(f) in s²/Hz at its own point of entry. The
sampled loop at the lock point (model/analysis.py `lock_point_loop`: the local Kvco of the measured
tuning curve, the pump current at the trimmed code, R, C1 and C2 at the corner) gives the open-loop
gain G(z) of the impulse-invariant model read at z = exp(j2πf/f_ref), and the closed-loop timing
transfer H = G/(1 + G) from the detector's input to the output. A source reaches the output through
one of three shapes:

| Point of entry | Shape | Sources |
|---|---|---|
| detector input | \|H\|² | reference, detector, divn with the DIV buffer, pump |
| inside the loop, ahead of the output | \|1 − H\|² | ring, regulator and VBG, filter resistor, div2 |
| after the loop | 1 | output buffers |

The divide-by-two sits inside the loop because I drives both the output buffers and divn, so the loop
cancels its slow timing error through the ring. The densities at the output are added and integrated
from 10 kHz to 100 MHz on a logarithmic grid of 2000 points (model/noise.py `output_jitter`). Note
that reading G at z = exp(j2πf/f_ref) leaves out the aliasing of noise above f_ref/2, so the shape is
least accurate near the top of the band.

| Source | Timing density at its point of entry |
|---|---|
| ring | a/f² + b/f³ from the ring's impulse sensitivity (below) |
| regulator and VBG | S_V(f)·(s_rail/VRING)²/(2πf)², with s_rail the ring's rail sensitivity (fractional frequency over fractional rail) |
| filter resistor | 4kTR·(C1/(C1+C2))²/(1 + (2πfτ_p)²) on VCTRL, times (Kvco/f_ring)²/(2πf)², with τ_p = R·C1·C2/(C1+C2) |
| pump | S_I,avg(f)/(I_cp·f_ref)², S_I,avg the pump's output density averaged over the REF cycle |
| reference | 2·10^(L/10)/(2πf_ref)² for a stated floor L = −150 dBc/Hz |
| divider, buffer and detector edges | 2σ²/R for a jitter σ on each of R edges a second |

The output's phase noise by source is L(f) = (2πf_out)²·S(f)/2 at the output frequency f_out, half
the ring's. The model bench writes every output density into noise.json in its run folder, and
doc/plot_noise.py draws it (doc/plots/phase_noise_tt.png).
