* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit 393074a on 2026-12-25, corner ff_cold; generated, not edited
.model kb_sink_fit kb_sink_model i0=3.59554e-06 kline=0.0142711 gout=0.00391374 vknee=0.0475375 nknee=2.75 cpin=1.88721e-14 a1=0.251714 tau1=2.60693e-07 a2=0.0418026 tau2=1.54348e-08 a3=0.171818 tau3=2.74688e-09 ileak=9.01089e-12
.model kb_src_fit kb_src_model i0=3.58471e-06 kline=0.023334 gout=0.00602471 vknee=0.0573953 nknee=2.75 cpin=1.84447e-14 a1=0.401031 tau1=2.37684e-07 a2=-0.178393 tau2=6.71413e-08 a3=7.15121 tau3=3.20589e-10 ileak=8.64002e-12
.model kb_supply_fit kb_supply_model iq=2.22224e-05 kq=0.0650319 ipd=5.13411e-10
