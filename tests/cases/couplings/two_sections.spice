* two abutted sections per side with ideal windings; each device is a transconductance from its section's input node
.subckt dlc6_two INP INN OUTP OUTN VDDC VSS
XS1PL1 INP NP1 VSS inductor2 w=8e-6 s=40e-6 d=42e-6 nr_r=1 lval=300p
XS1PL2 DP1 TP1 VSS inductor2 w=8e-6 s=40e-6 d=42e-6 nr_r=1 lval=220p
XS2PL1 NP1 OUTP VSS inductor2 w=8e-6 s=40e-6 d=42e-6 nr_r=1 lval=300p
XS2PL2 DP2 TP2 VSS inductor2 w=8e-6 s=40e-6 d=42e-6 nr_r=1 lval=220p
XS1NL1 INN NN1 VSS inductor2 w=8e-6 s=40e-6 d=42e-6 nr_r=1 lval=300p
XS1NL2 DN1 TN1 VSS inductor2 w=8e-6 s=40e-6 d=42e-6 nr_r=1 lval=220p
XS2NL1 NN1 OUTN VSS inductor2 w=8e-6 s=40e-6 d=42e-6 nr_r=1 lval=300p
XS2NL2 DN2 TN2 VSS inductor2 w=8e-6 s=40e-6 d=42e-6 nr_r=1 lval=220p
GP1 DP1 VSS INP VSS 7m
GP2 DP2 VSS NP1 VSS 7m
GN1 DN1 VSS INN VSS 7m
GN2 DN2 VSS NN1 VSS 7m
RP1 TP1 VDDC 150
RP2 TP2 VDDC 150
RN1 TN1 VDDC 150
RN2 TN2 VDDC 150
CP0 INP VSS 60f
CP1 NP1 VSS 120f
CP2 OUTP VSS 60f
CN0 INN VSS 60f
CN1 NN1 VSS 120f
CN2 OUTN VSS 60f
CDP1 DP1 VSS 20f
CDP2 DP2 VSS 20f
CDN1 DN1 VSS 20f
CDN2 DN2 VSS 20f
.ends dlc6_two
