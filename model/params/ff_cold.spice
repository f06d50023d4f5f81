* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit 6f3fae2 on 2026-12-25, corner ff_cold; generated, not edited
.model kb_sink_fit kb_sink_model i0=3.59622e-06 kline=0.0142684 kline2=-0.00875166 gout=0.00391374 vknee=0.0475375 nknee=2.75 cpin=1.88721e-14 a1=0.25507 tau1=2.60693e-07 a2=0.0411487 tau2=1.54348e-08 a3=0.172178 tau3=2.74688e-09 ileak=9.01089e-12
.model kb_src_fit kb_src_model i0=3.58581e-06 kline=0.0233268 kline2=-0.0142425 gout=0.00602471 vknee=0.0573953 nknee=2.75 cpin=1.84447e-14 a1=0.417502 tau1=2.37684e-07 a2=-0.18925 tau2=7.21506e-08 a3=7.14469 tau3=3.20589e-10 ileak=8.64002e-12
.model kb_supply_fit kb_supply_model iq=2.22224e-05 kq=0.0650319 ipd=5.13411e-10
