* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit 393074a on 2026-12-25, corner ff_hot; generated, not edited
.model kb_sink_fit kb_sink_model i0=7.0751e-06 kline=0.00900104 gout=0.00131295 vknee=0.0742123 nknee=3 cpin=1.89498e-14 a1=0.180961 tau1=1.91536e-07 a2=0.0196581 tau2=1.14612e-08 a3=0.106382 tau3=1.87806e-09 ileak=2.72652e-11
.model kb_src_fit kb_src_model i0=7.06667e-06 kline=0.014321 gout=0.00233655 vknee=0.0822461 nknee=3 cpin=1.93221e-14 a1=0.251376 tau1=1.91536e-07 a2=-0.0999466 tau2=3.62435e-08 a3=4.84422 tau3=2.77619e-10 ileak=9.67432e-12
.model kb_supply_fit kb_supply_model iq=4.31817e-05 kq=0.0313646 ipd=1.11036e-09
