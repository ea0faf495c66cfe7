* cdac_example coupling of the bottom-plate groups to the top plate
.subckt cdac_example TOP A2 A3 A4 A5 S2 S3 S4 S5 AU SU VSS
C1 A2 TOP 1.6e-15
C2 TOP S2 1.9f
C3 A3 TOP 300a
C4 S3 TOP 0.5fF
C5 A4 TOP 250a
C6 TOP S4 0.25f
C7 A5 TOP 100a
C8 A5 TOP 100a
C9 S5 TOP 2e-16
C10 AU TOP 1.2f
C11 A2 S2 0.8f
C12 TOP VSS 12f
R1 A2 VSS 10
.ends
