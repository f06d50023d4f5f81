* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit e4cff70 on 2026-12-25, corner tt; generated, not edited
.model kb_sink_fit kb_sink_model i0=5.08065e-06 kline=0.0132123 kline2=-0.00874586 gout=0.00217516 vknee=0.0593959 nknee=3 cpin=2.07047e-14 a1=0.233487 tau1=2.21182e-07 a2=-0.172164 tau2=1.6424e-08 a3=0.218673 tau3=2.98331e-10 ileak=9.28385e-12
.model kb_src_fit kb_src_model i0=5.06606e-06 kline=0.0225309 kline2=-0.0160815 gout=0.00520467 vknee=0.0742123 nknee=3 cpin=2.03538e-14 a1=0.296059 tau1=2.21182e-07 a2=-9.06567 tau2=8.96043e-10 a3=13.9945 tau3=5.30516e-10 ileak=7.20212e-12
.model kb_supply_fit kb_supply_model iq=3.12293e-05 kq=0.0519643 ipd=5.38098e-10
