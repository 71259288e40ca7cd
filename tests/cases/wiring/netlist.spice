* a few capacitors of build/pex/gilbert.spice
C84 out_n VSS 3.1e-14
C85 out_n out_p 2.9333e-14
C86 out_p tail 1e-16
C87 out_p out_n 1e-15
C88 IFN IFP 5e-16
