* fitted by kbias.fit from signoff sim signoff/kunzite_bias.toml model (the macro extracted) at commit bc119f5 on 2026-12-26, corner ss_hot; generated, not edited
.model kb_sink_fit kb_sink_model i0=7.55322e-06 kline=0.0124595 kline2=-0.00812019 gout=0.000647047 vknee=0.0754946 nknee=3 cpin=1.41334e-14 a1=0.214059 tau1=1.91536e-07 a2=-0.271544 tau2=8.42072e-09 a3=0.164789 tau3=3.66302e-09 ileak=1.61707e-11
.model kb_src_fit kb_src_model i0=7.53369e-06 kline=0.0206703 kline2=-0.0147733 gout=0.00331628 vknee=0.0911497 nknee=3 cpin=1.35672e-14 a1=0.296144 tau1=1.65863e-07 a2=-4.61049 tau2=1.19489e-09 a3=7.97626 tau3=5.70097e-10 ileak=5.88922e-12
.model kb_supply_fit kb_supply_model iq=4.60616e-05 kq=0.0357038 ipd=7.92481e-10
