* model_params.inc  a fitted card of the model (tt, from a model bench run), for tests/model.test
.model holvane holvane_model
+ range=0
+ ncopy=10
+ c_f=4.44162e-14
+ c_fg=3.46493e-14
+ c_fx=2.274e-14
+ vref_fb=0.647385
+ g_f0=3.29838e-07
+ isat_p0=8.8849e-08
+ isat_n0=7.96148e-08
+ in_f0=1.05406e-25
+ g_f1=6.48405e-07
+ isat_p1=1.75259e-07
+ isat_n1=1.54397e-07
+ in_f1=2.27862e-25
+ g_f2=9.61355e-07
+ isat_p2=2.60885e-07
+ isat_n2=2.25277e-07
+ in_f2=3.58255e-25
+ g_f3=1.27271e-06
+ isat_p3=3.46075e-07
+ isat_n3=2.9329e-07
+ in_f3=4.91934e-25
+ vin0=0.629484
+ a0_pre=23062.598
+ tau_pre=1.0892841e-06
+ r_pre=985.218
+ c_in=1.7836038e-12
+ e_w2=6.2036889e-18
+ k_f=1.8202411e-11
+ vref_sh=1.14589
+ r1=17379.9
+ r2=240744
+ c2=3.22405e-14
+ c_vg=2.83405e-14
+ a0_sh=458.05926
+ tau_sh=1.5955084e-07
+ r_sh=3389.94
+ vout0=0.949361
+ a_buf=0.822217
+ b_buf=-0.0104918
+ r_buf=482.277
+ g_blh=-1.97596e-06
+ tau_blh=0.00016398649
