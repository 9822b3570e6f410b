.subckt ddet VDD VSS CKI CKIB CKQ CKQB REF SEL1 SEL0 CHOP ZERO TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN CMP

* clock filters
xfi VSS CKI fi1 fi2 ddet_filter
xfib VSS CKIB fib1 fib2 ddet_filter
xfq VSS CKQ fq1 fq2 ddet_filter
xfqb VSS CKQB fqb1 fqb2 ddet_filter

* reference and select
xreference VDD VSS EN ENB CHOP tap fr2 ddet_reference
xselect VDD VSS fi2 fib2 fq2 fqb2 fr2 SEL1 SEL0 ZERO sig refs ddet_select

* comparator and its trim
xcmp VDD VSS sig refs REF CHOP EN vtrim vmid ENB CMP ddet_cmp
xtrim VDD VSS ENB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vtrim vmid ddet_trim

* wire loads of the nets between leaves
Cw_fi1 fi1 VSS {cwire*cscale}
Cw_fib1 fib1 VSS {cwire*cscale}
Cw_fq1 fq1 VSS {cwire*cscale}
Cw_fqb1 fqb1 VSS {cwire*cscale}
Cw_fi2 fi2 VSS {cwire*cscale}
Cw_fib2 fib2 VSS {cwire*cscale}
Cw_fq2 fq2 VSS {cwire*cscale}
Cw_fqb2 fqb2 VSS {cwire*cscale}
Cw_tap tap VSS {cwire*cscale}
Cw_fr2 fr2 VSS {cwire*cscale}
Cw_sig sig VSS {cwire*cscale}
Cw_refs refs VSS {cwire*cscale}
Cw_ENB ENB VSS {cwire*cscale}
Cw_vtrim vtrim VSS {cwire*cscale}
Cw_vmid vmid VSS {cwire*cscale}
.ends
