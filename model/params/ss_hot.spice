* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit 6f3fae2 on 2026-12-25, corner ss_hot; generated, not edited
.model kb_sink_fit kb_sink_model i0=7.44372e-06 kline=0.00991507 kline2=-0.00534054 gout=0.000913346 vknee=0.076799 nknee=3 cpin=1.97151e-14 a1=0.203665 tau1=2.05826e-07 a2=2.34546 tau2=6.71938e-10 a3=-2.48433 tau3=5.70097e-10 ileak=1.61708e-11
.model kb_src_fit kb_src_model i0=7.43403e-06 kline=0.0157338 kline2=-0.00835969 gout=0.00306043 vknee=0.0836672 nknee=3 cpin=2.17224e-14 a1=0.292283 tau1=1.91536e-07 a2=-0.111952 tau2=4.49759e-08 a3=5.45418 tau3=2.98331e-10 ileak=6.79431e-12
.model kb_supply_fit kb_supply_model iq=4.53089e-05 kq=0.0296971 ipd=6.12963e-10
