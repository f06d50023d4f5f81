* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit 4c4cc07 on 2026-12-25, corner ss_cold; generated, not edited
.model kb_sink_fit kb_sink_model i0=3.78843e-06 kline=0.0172883 kline2=-0.0121062 gout=0.00349069 vknee=0.0491945 nknee=2.75 cpin=1.96304e-14 a1=0.286715 tau1=2.42594e-07 a2=0.0170498 tau2=2.05826e-08 a3=0.158445 tau3=2.74688e-09 ileak=9.00228e-12
.model kb_src_fit kb_src_model i0=3.77614e-06 kline=0.0280418 kline2=-0.0192919 gout=0.00785331 vknee=0.0593959 nknee=2.75 cpin=2.05937e-14 a1=0.498291 tau1=2.21182e-07 a2=-0.21174 tau2=8.95344e-08 a3=7.53213 tau3=3.70211e-10 ileak=5.76e-12
.model kb_supply_fit kb_supply_model iq=2.32941e-05 kq=0.0607468 ipd=2.6357e-10
