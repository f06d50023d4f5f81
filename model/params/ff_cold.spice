* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (the macro extracted) at commit bc119f5 on 2026-12-26, corner ff_cold; generated, not edited
.model kb_sink_fit kb_sink_model i0=3.64458e-06 kline=0.015161 kline2=-0.00997143 gout=0.00340517 vknee=0.0475375 nknee=2.75 cpin=9.58609e-15 a1=0.309655 tau1=2.21182e-07 a2=-0.159295 tau2=2.77402e-08 a3=-0.0851553 tau3=3.4087e-09 ileak=9.01088e-12
.model kb_src_fit kb_src_model i0=3.63176e-06 kline=0.0257221 kline2=-0.0179469 gout=0.00631162 vknee=0.0614662 nknee=2.75 cpin=8.99498e-15 a1=0.349232 tau1=2.55417e-07 a2=-8.27724 tau2=1.19489e-09 a3=13.4749 tau3=5.30516e-10 ileak=8.64e-12
.model kb_supply_fit kb_supply_model iq=2.26445e-05 kq=0.0772608 ipd=8.36912e-10
