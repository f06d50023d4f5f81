* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit 6f3fae2 on 2026-12-25, corner tt; generated, not edited
.model kb_sink_fit kb_sink_model i0=5.01248e-06 kline=0.0118329 kline2=-0.00684782 gout=0.00207888 vknee=0.058387 nknee=2.75 cpin=1.93044e-14 a1=0.235833 tau1=2.21182e-07 a2=0.199621 tau2=2.01818e-09 a3=-3.57883 tau3=1.67764e-11 ileak=9.28383e-12
.model kb_src_fit kb_src_model i0=5.00246e-06 kline=0.019258 kline2=-0.0109866 gout=0.00438623 vknee=0.0669632 nknee=2.75 cpin=1.99121e-14 a1=0.336015 tau1=2.21182e-07 a2=-0.132181 tau2=5.30102e-08 a3=6.22551 tau3=3.20589e-10 ileak=7.20211e-12
.model kb_supply_fit kb_supply_model iq=3.0708e-05 kq=0.0440496 ipd=3.48363e-10
