* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit 393074a on 2026-12-25, corner ss_hot; generated, not edited
.model kb_sink_fit kb_sink_model i0=7.44286e-06 kline=0.00991621 gout=0.000913346 vknee=0.076799 nknee=3 cpin=1.97151e-14 a1=0.205642 tau1=2.05826e-07 a2=1.73537 tau2=6.71938e-10 a3=-1.89965 tau3=5.30516e-10 ileak=1.61708e-11
.model kb_src_fit kb_src_model i0=7.43269e-06 kline=0.0157366 gout=0.00306043 vknee=0.0836672 nknee=3 cpin=2.17224e-14 a1=0.27712 tau1=2.05826e-07 a2=-0.0944506 tau2=3.89475e-08 a3=5.45872 tau3=2.98331e-10 ileak=6.79431e-12
.model kb_supply_fit kb_supply_model iq=4.53089e-05 kq=0.0296971 ipd=6.12963e-10
