* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (the macro extracted) at commit bc119f5 on 2026-12-26, corner ff_hot; generated, not edited
.model kb_sink_fit kb_sink_model i0=7.18866e-06 kline=0.0106869 kline2=-0.00718524 gout=0.000969642 vknee=0.0742123 nknee=3 cpin=9.76168e-15 a1=0.204665 tau1=1.78238e-07 a2=-0.0983322 tau2=1.49744e-08 a3=-0.0590115 tau3=3.4087e-09 ileak=2.72653e-11
.model kb_src_fit kb_src_model i0=7.17527e-06 kline=0.0173011 kline2=-0.0115705 gout=0.00288548 vknee=0.0911497 nknee=3.25 cpin=9.61351e-15 a1=0.280274 tau1=1.65863e-07 a2=-39.1926 tau2=6.25286e-10 a3=43.5421 tau3=5.30516e-10 ileak=8.76922e-12
.model kb_supply_fit kb_supply_model iq=4.39766e-05 kq=0.0373719 ipd=1.4148e-09
