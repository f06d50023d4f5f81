* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (kb_core extracted) at commit e4cff70 on 2026-12-25, corner ss_cold; generated, not edited
.model kb_sink_fit kb_sink_model i0=3.79473e-06 kline=0.0173055 kline2=-0.0121044 gout=0.00305213 vknee=0.0483589 nknee=2.75 cpin=2.3331e-14 a1=0.280978 tau1=2.80143e-07 a2=-0.353321 tau2=1.2067e-08 a3=0.305708 tau3=3.66302e-09 ileak=9.00227e-12
.model kb_src_fit kb_src_model i0=3.77819e-06 kline=0.0308911 kline2=-0.0245399 gout=0.00858886 vknee=0.0625282 nknee=2.75 cpin=2.14362e-14 a1=0.349778 tau1=2.80143e-07 a2=-1.26576 tau2=2.33055e-09 a3=15.9169 tau3=1.56117e-10 ileak=5.76e-12
.model kb_supply_fit kb_supply_model iq=2.34386e-05 kq=0.0704494 ipd=4.23726e-10
