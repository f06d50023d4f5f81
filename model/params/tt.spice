* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit 393074a on 2026-12-25, corner tt; generated, not edited
.model kb_sink_fit kb_sink_model i0=5.01173e-06 kline=0.0118347 gout=0.00207888 vknee=0.058387 nknee=2.75 cpin=1.93044e-14 a1=0.235868 tau1=2.21182e-07 a2=0.19965 tau2=2.01818e-09 a3=-3.57936 tau3=1.67764e-11 ileak=9.28383e-12
.model kb_src_fit kb_src_model i0=5.00127e-06 kline=0.0192626 gout=0.00438623 vknee=0.0669632 nknee=2.75 cpin=1.99121e-14 a1=0.336095 tau1=2.21182e-07 a2=-0.132212 tau2=5.30102e-08 a3=6.22699 tau3=3.20589e-10 ileak=7.20211e-12
.model kb_supply_fit kb_supply_model iq=3.0708e-05 kq=0.0440496 ipd=3.48363e-10
