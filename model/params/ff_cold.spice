* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit 4c4cc07 on 2026-12-25, corner ff_cold; generated, not edited
.model kb_sink_fit kb_sink_model i0=3.64959e-06 kline=0.0151817 kline2=-0.00999957 gout=0.00384774 vknee=0.0483589 nknee=2.75 cpin=1.88733e-14 a1=0.236795 tau1=2.55417e-07 a2=0.069862 tau2=2.19018e-08 a3=0.160927 tau3=2.3787e-09 ileak=9.01089e-12
.model kb_src_fit kb_src_model i0=3.63907e-06 kline=0.0242039 kline2=-0.0154507 gout=0.00595382 vknee=0.058387 nknee=2.75 cpin=1.8463e-14 a1=0.267383 tau1=3.23504e-07 a2=0.577974 tau2=1.11193e-09 a3=99.8469 tau3=1.67764e-11 ileak=8.64002e-12
.model kb_supply_fit kb_supply_model iq=2.25446e-05 kq=0.0652697 ipd=5.24115e-10
