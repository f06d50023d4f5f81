* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit e4cff70 on 2026-12-25, corner ff_cold; generated, not edited
.model kb_sink_fit kb_sink_model i0=3.64458e-06 kline=0.0151609 kline2=-0.00996884 gout=0.0034051 vknee=0.0475375 nknee=2.75 cpin=1.95718e-14 a1=0.186772 tau1=3.01044e-07 a2=0.138571 tau2=1.13402e-07 a3=-0.2144 tau3=3.20339e-08 ileak=9.01087e-12
.model kb_src_fit kb_src_model i0=3.63171e-06 kline=0.0257782 kline2=-0.0182147 gout=0.00630336 vknee=0.0614662 nknee=2.75 cpin=1.86383e-14 a1=0.322004 tau1=2.55417e-07 a2=-5.01501 tau2=1.19489e-09 a3=10.7357 tau3=4.27513e-10 ileak=8.64002e-12
.model kb_supply_fit kb_supply_model iq=2.26445e-05 kq=0.0772614 ipd=7.33857e-10
