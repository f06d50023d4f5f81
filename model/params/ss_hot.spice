* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit e4cff70 on 2026-12-25, corner ss_hot; generated, not edited
.model kb_sink_fit kb_sink_model i0=7.55323e-06 kline=0.0124596 kline2=-0.00811866 gout=0.00064702 vknee=0.0754946 nknee=3 cpin=2.41083e-14 a1=0.197573 tau1=2.05826e-07 a2=-0.239333 tau2=9.7241e-09 a3=0.159548 tau3=3.17204e-09 ileak=1.61707e-11
.model kb_src_fit kb_src_model i0=7.53433e-06 kline=0.0205772 kline2=-0.0148258 gout=0.00325574 vknee=0.0911497 nknee=3 cpin=2.29853e-14 a1=0.27046 tau1=1.78238e-07 a2=-6.16424 tau2=8.96043e-10 a3=10.1413 tau3=5.30516e-10 ileak=6.79429e-12
.model kb_supply_fit kb_supply_model iq=4.60616e-05 kq=0.0357042 ipd=8.50261e-10
