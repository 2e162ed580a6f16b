* 20 sections: from 20 to 80 the phase margins at 1.5 nF move less than 1 degree. The end
* nodes take half a section's capacitance (trapezoid rule), which converges faster than a
* capacitor at every tap.
.subckt ramp_line DRIVE FAR rtotal=100 ctotal=1n
R1 DRIVE N1 {rtotal/20}
R2 N1 N2 {rtotal/20}
R3 N2 N3 {rtotal/20}
R4 N3 N4 {rtotal/20}
R5 N4 N5 {rtotal/20}
R6 N5 N6 {rtotal/20}
R7 N6 N7 {rtotal/20}
R8 N7 N8 {rtotal/20}
R9 N8 N9 {rtotal/20}
R10 N9 N10 {rtotal/20}
R11 N10 N11 {rtotal/20}
R12 N11 N12 {rtotal/20}
R13 N12 N13 {rtotal/20}
R14 N13 N14 {rtotal/20}
R15 N14 N15 {rtotal/20}
R16 N15 N16 {rtotal/20}
R17 N16 N17 {rtotal/20}
R18 N17 N18 {rtotal/20}
R19 N18 N19 {rtotal/20}
R20 N19 FAR {rtotal/20}
C0 DRIVE 0 {ctotal/40}
C1 N1 0 {ctotal/20}
C2 N2 0 {ctotal/20}
C3 N3 0 {ctotal/20}
C4 N4 0 {ctotal/20}
C5 N5 0 {ctotal/20}
C6 N6 0 {ctotal/20}
C7 N7 0 {ctotal/20}
C8 N8 0 {ctotal/20}
C9 N9 0 {ctotal/20}
C10 N10 0 {ctotal/20}
C11 N11 0 {ctotal/20}
C12 N12 0 {ctotal/20}
C13 N13 0 {ctotal/20}
C14 N14 0 {ctotal/20}
C15 N15 0 {ctotal/20}
C16 N16 0 {ctotal/20}
C17 N17 0 {ctotal/20}
C18 N18 0 {ctotal/20}
C19 N19 0 {ctotal/20}
C20 FAR 0 {ctotal/40}
.ends ramp_line
