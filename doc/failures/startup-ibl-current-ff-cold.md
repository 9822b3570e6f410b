# Start-up: IBL read through its source jumps at ff_cold

## Symptom
At ff_cold case a of the start-up bench read 450 ns, the whole window, and missed startup_enable,
although VRING was within 1% of its steady value 10 ns after LDO_EN (commit a718d5a and the
working tree after it, `signoff sim signoff/aucqua.toml startup --corner ff_cold`). IBL was then
taken as the current through the 0 V source Vibl between the bias and the regulator.

## Cause
Case a was rerun at ff_cold with IBL, VRING and the bias nodes VPU, SU, KG and T written at every
time point, and with every node of the fixture written at the end of the run and at the operating
point with LDO_EN high (copies of benches/startup.sp).

- From 30 ns to the end the current through Vibl was 6.9615 uA, except at single time points where
  it read up to 7.53 uA, the first at 100.02 ns. The mean of the last 20 ns, which the bench took as
  the final value, was pulled to 7.244 uA by such points, so the 1% band around it never held.
- Every node voltage at the end of the run, internal nodes of the transistors included, agreed with
  the operating point within 50 nV, VPU at 0.39429 V in both. Yet the operating point reads
  7.245 uA through Vibl, and a run of bias and regulator from zero without the `.ic` join reads
  7.386 uA with the same VPU. The source of VLO, which only holds gates, reads 18.9 nA in the
  transient against 2.4 pA at the operating point.

Equal node voltages with different currents through the sources mean the spread lies in the
currents that ngspice reports through its sources in the transient, not in the state of the bias.
What in the transistor models makes them jump was not found.

## Fix
The bench reads IBL through a current-controlled source of 0.1 V per microampere and a 1 ns
low-pass (Hibl, Ribl, Cibl), and takes the mean of its last 20 ns as the final value. The filter is
far faster than the 400 ns the rows allow, and VRING, which is measured against the operating
point, is unaffected. With it case a at ff_cold reads 8.50 ns (doc/startup.md).
