* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit 4c4cc07 on 2026-12-25, corner tt; generated, not edited
.model kb_sink_fit kb_sink_model i0=5.0739e-06 kline=0.0131957 kline2=-0.00874432 gout=0.00205831 vknee=0.058387 nknee=2.75 cpin=1.93049e-14 a1=0.214632 tau1=2.21182e-07 a2=0.0408014 tau2=2.19018e-08 a3=0.130333 tau3=2.01818e-09 ileak=9.28386e-12
.model kb_src_fit kb_src_model i0=5.06379e-06 kline=0.0205899 kline2=-0.0128537 gout=0.00435686 vknee=0.0669632 nknee=2.75 cpin=1.99275e-14 a1=0.328021 tau1=2.05826e-07 a2=-0.116127 tau2=4.93298e-08 a3=6.13823 tau3=3.20589e-10 ileak=7.20213e-12
.model kb_supply_fit kb_supply_model iq=3.10775e-05 kq=0.0450542 ipd=3.56669e-10
