* A capacitor value that is no number
.subckt garbled s1p s1n vss
C0 s1p vss 2.5f
C1 s1n vss 2.5.1f
C2 s1p s1n 0.4f
.ends garbled
