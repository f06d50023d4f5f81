* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit 4c4cc07 on 2026-12-25, corner ff_hot; generated, not edited
.model kb_sink_fit kb_sink_model i0=7.18411e-06 kline=0.0106718 kline2=-0.00718262 gout=0.00129163 vknee=0.0742123 nknee=3 cpin=1.89502e-14 a1=0.165831 tau1=1.91536e-07 a2=0.0405717 tau2=2.03812e-08 a3=0.100952 tau3=1.62633e-09 ileak=2.72652e-11
.model kb_src_fit kb_src_model i0=7.17596e-06 kline=0.0159638 kline2=-0.00967022 gout=0.00231497 vknee=0.0822461 nknee=3 cpin=1.93371e-14 a1=0.230927 tau1=1.91536e-07 a2=-0.0763589 tau2=2.30595e-08 a3=4.46722 tau3=2.98331e-10 ileak=9.67432e-12
.model kb_supply_fit kb_supply_model iq=4.38326e-05 kq=0.0327282 ipd=1.13183e-09
