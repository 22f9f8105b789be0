.subckt ladder vref vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15

* FULL SEGMENT FROM GROUND
XRbase t1 vss vss rppd w=2u l=96.08u b=0   ; 12.45 kohm, 5 uA from 1.0 V over 16.09 segments

* BOOST TAP AND REST OF EACH SEGMENT
XRboost1 u1 t1 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest1 t2 u1 vss rppd w=2u l=87.41u b=0
XRboost2 u2 t2 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest2 t3 u2 vss rppd w=2u l=87.41u b=0
XRboost3 u3 t3 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest3 t4 u3 vss rppd w=2u l=87.41u b=0
XRboost4 u4 t4 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest4 t5 u4 vss rppd w=2u l=87.41u b=0
XRboost5 u5 t5 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest5 t6 u5 vss rppd w=2u l=87.41u b=0
XRboost6 u6 t6 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest6 t7 u6 vss rppd w=2u l=87.41u b=0
XRboost7 u7 t7 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest7 t8 u7 vss rppd w=2u l=87.41u b=0
XRboost8 u8 t8 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest8 t9 u8 vss rppd w=2u l=87.41u b=0
XRboost9 u9 t9 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest9 t10 u9 vss rppd w=2u l=87.41u b=0
XRboost10 u10 t10 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest10 t11 u10 vss rppd w=2u l=87.41u b=0
XRboost11 u11 t11 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest11 t12 u11 vss rppd w=2u l=87.41u b=0
XRboost12 u12 t12 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest12 t13 u12 vss rppd w=2u l=87.41u b=0
XRboost13 u13 t13 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest13 t14 u13 vss rppd w=2u l=87.41u b=0
XRboost14 u14 t14 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest14 t15 u14 vss rppd w=2u l=87.41u b=0
XRboost15 u15 t15 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment
XRrest15 t16 u15 vss rppd w=2u l=87.41u b=0

* TOP BOOST TAP AT VREF
XRboost16 vref t16 vss rppd w=2u l=8.40u b=0   ; epsilon 9% of a segment

* WIRE
Cwire_t1 t1 vss 4f
Cwire_t2 t2 vss 4f
Cwire_t3 t3 vss 4f
Cwire_t4 t4 vss 4f
Cwire_t5 t5 vss 4f
Cwire_t6 t6 vss 4f
Cwire_t7 t7 vss 4f
Cwire_t8 t8 vss 4f
Cwire_t9 t9 vss 4f
Cwire_t10 t10 vss 4f
Cwire_t11 t11 vss 4f
Cwire_t12 t12 vss 4f
Cwire_t13 t13 vss 4f
Cwire_t14 t14 vss 4f
Cwire_t15 t15 vss 4f
Cwire_t16 t16 vss 4f
Cwire_u1 u1 vss 4f
Cwire_u2 u2 vss 4f
Cwire_u3 u3 vss 4f
Cwire_u4 u4 vss 4f
Cwire_u5 u5 vss 4f
Cwire_u6 u6 vss 4f
Cwire_u7 u7 vss 4f
Cwire_u8 u8 vss 4f
Cwire_u9 u9 vss 4f
Cwire_u10 u10 vss 4f
Cwire_u11 u11 vss 4f
Cwire_u12 u12 vss 4f
Cwire_u13 u13 vss 4f
Cwire_u14 u14 vss 4f
Cwire_u15 u15 vss 4f
.ends ladder
