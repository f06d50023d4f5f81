* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit 4c4cc07 on 2026-12-25, corner ss_hot; generated, not edited
.model kb_sink_fit kb_sink_model i0=7.51181e-06 kline=0.0124017 kline2=-0.00808093 gout=0.000903717 vknee=0.076799 nknee=3 cpin=1.97148e-14 a1=0.179185 tau1=2.05826e-07 a2=0.0246609 tau2=5.41053e-08 a3=0.100886 tau3=1.62633e-09 ileak=1.61707e-11
.model kb_src_fit kb_src_model i0=7.50205e-06 kline=0.0181983 kline2=-0.0110803 gout=0.00303907 vknee=0.0836672 nknee=3 cpin=2.17344e-14 a1=0.206934 tau1=2.55417e-07 a2=1.71539 tau2=4.68899e-10 a3=47.385 tau3=1.67764e-11 ileak=6.7943e-12
.model kb_supply_fit kb_supply_model iq=4.57165e-05 kq=0.0320089 ipd=6.24404e-10
