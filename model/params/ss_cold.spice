* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (the macro extracted) at commit bc119f5 on 2026-12-26, corner ss_cold; generated, not edited
.model kb_sink_fit kb_sink_model i0=3.79472e-06 kline=0.0173055 kline2=-0.0121085 gout=0.00305215 vknee=0.0483589 nknee=2.75 cpin=1.33556e-14 a1=0.298496 tau1=2.74473e-07 a2=-0.398025 tau2=9.92498e-09 a3=0.319796 tau3=3.66302e-09 ileak=9.00227e-12
.model kb_src_fit kb_src_model i0=3.77804e-06 kline=0.0309191 kline2=-0.024277 gout=0.00860108 vknee=0.0636086 nknee=2.75 cpin=1.30257e-14 a1=0.376055 tau1=2.74473e-07 a2=-1.60269 tau2=2.95182e-09 a3=10.2366 tau3=2.77619e-10 ileak=5.76e-12
.model kb_supply_fit kb_supply_model iq=2.34386e-05 kq=0.070449 ipd=5.08115e-10
