* ONEQT core
.include bias.spice
.include osc.spice
.include trimbank.spice
.include nandbuf.spice
.include divider.spice
.include envdet.spice

.subckt oneqt_core IREF EN_BIAS SBB SUSTAIN EN_DIV TQ FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 FTRIM6 FTRIM7 FTRIM8 FTRIM9
+ TANKP TANKN RFOUT VENV IB_CMP IB_TMR VDD VSS
Xbias IREF EN_BIAS SBB SUSTAIN TQ TAILP TAILN VG IB_ED IB_CMP IB_TMR VDD VSS bias
Xosc TANKP TANKN TAILP TAILN VG VDD VSS osc
Xbank TANKP TANKN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 FTRIM6 FTRIM7 FTRIM8 FTRIM9 VDD VSS trimbank
Xnand TANKP TANKN EN_DIV TQ RUNB CKB ENC VDD VSS nandbuf
Xdivider CKB ENC RUNB RFOUT VDD VSS divider
Xenvelope TANKP TANKN IB_ED VENV VDD VSS envdet
.ends
