* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit 6f3fae2 on 2026-12-25, corner ff_hot; generated, not edited
.model kb_sink_fit kb_sink_model i0=7.07578e-06 kline=0.00900018 kline2=-0.00446112 gout=0.00131295 vknee=0.0742123 nknee=3 cpin=1.89498e-14 a1=0.177693 tau1=2.05826e-07 a2=0.0228897 tau2=1.6424e-08 a3=0.108739 tau3=1.87806e-09 ileak=2.72652e-11
.model kb_src_fit kb_src_model i0=7.06773e-06 kline=0.0143189 kline2=-0.00696561 gout=0.00233655 vknee=0.0822461 nknee=3 cpin=1.93221e-14 a1=0.254496 tau1=1.91536e-07 a2=-0.100843 tau2=3.62435e-08 a3=4.84375 tau3=2.77619e-10 ileak=9.67432e-12
.model kb_supply_fit kb_supply_model iq=4.31817e-05 kq=0.0313646 ipd=1.11036e-09
