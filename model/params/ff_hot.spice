* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit e4cff70 on 2026-12-25, corner ff_hot; generated, not edited
.model kb_sink_fit kb_sink_model i0=7.18867e-06 kline=0.010687 kline2=-0.00718469 gout=0.000969591 vknee=0.0742123 nknee=3 cpin=1.97547e-14 a1=0.185467 tau1=1.91536e-07 a2=-0.126061 tau2=1.29673e-08 a3=2.90686 tau3=1.67764e-11 ileak=2.72652e-11
.model kb_src_fit kb_src_model i0=7.17537e-06 kline=0.0173217 kline2=-0.0117236 gout=0.00235956 vknee=0.0880796 nknee=3 cpin=1.97022e-14 a1=0.257279 tau1=1.65863e-07 a2=-54.4481 tau2=5.81874e-10 a3=58.4238 tau3=5.30516e-10 ileak=9.67431e-12
.model kb_supply_fit kb_supply_model iq=4.39766e-05 kq=0.0373725 ipd=1.45378e-09
