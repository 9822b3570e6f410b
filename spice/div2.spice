* quadrature divide-by-two: I follows QB on CKP low, Q follows I on CKN low
.subckt div2 VRING VSS CKP CKN I IB Q QB
XI VRING VSS CKP QB Q I IB dlatch
XQ VRING VSS CKN I IB Q QB dlatch
.ends
