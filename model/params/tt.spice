* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (the macro extracted) at commit bc119f5 on 2026-12-26, corner tt; generated, not edited
.model kb_sink_fit kb_sink_model i0=5.08064e-06 kline=0.0132123 kline2=-0.00874766 gout=0.00217477 vknee=0.0593959 nknee=3 cpin=1.07232e-14 a1=0.260614 tau1=2.05826e-07 a2=-0.117529 tau2=2.35358e-08 a3=-0.0974171 tau3=5.35759e-09 ileak=9.28385e-12
.model kb_src_fit kb_src_model i0=5.06594e-06 kline=0.0225354 kline2=-0.0159021 gout=0.00523701 vknee=0.0742123 nknee=3 cpin=1.0581e-14 a1=0.324912 tau1=2.05826e-07 a2=-8.80595 tau2=1.03473e-09 a3=13.8326 tau3=5.30516e-10 ileak=7.20027e-12
.model kb_supply_fit kb_supply_model iq=3.12293e-05 kq=0.0519638 ipd=6.31605e-10
