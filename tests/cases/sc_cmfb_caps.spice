* sense and refresh capacitors of a CMFB subcircuit, with a load capacitor that counts as neither
.subckt sc_cmfb vdd vss outp outn vcmfb vcmo vbias cm1 cm2 cm_init
XCcp vcmfb outp cap_cmim w=5.3u l=5.3u m=1
XCcn vcmfb outn cap_cmim w=5.3u l=5.3u m=1
XCsp plus_vcmfb_side plus_output_side cap_cmim w=4.4u l=4.4u m=1
XCsn minus_vcmfb_side minus_output_side cap_cmim w=4.4u l=4.4u m=1
XCb vbias_local vss cap_cmim w=5.7u l=5.7u m=1
.ends
