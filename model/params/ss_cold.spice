* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit 6f3fae2 on 2026-12-25, corner ss_cold; generated, not edited
.model kb_sink_fit kb_sink_model i0=3.75596e-06 kline=0.0158929 kline2=-0.0104496 gout=0.0035109 vknee=0.0491945 nknee=2.75 cpin=1.96301e-14 a1=0.382362 tau1=2.21182e-07 a2=-0.0933526 tau2=1.13402e-07 a3=0.176583 tau3=3.17204e-09 ileak=9.00228e-12
.model kb_src_fit kb_src_model i0=3.74375e-06 kline=0.0266726 kline2=-0.0176717 gout=0.00787678 vknee=0.0593959 nknee=2.75 cpin=2.05797e-14 a1=0.693678 tau1=2.05826e-07 a2=-0.416373 tau2=1.13402e-07 a3=7.61374 tau3=3.70211e-10 ileak=5.76e-12
.model kb_supply_fit kb_supply_model iq=2.30988e-05 kq=0.0597028 ipd=2.56861e-10
