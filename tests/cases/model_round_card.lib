* round-number lna card for the closed-form test
.model lna_card lna (
+ vdd0=1.2 vin0=0.6 vout0=0.5 idd0=5m iout0=0.5m
+ gin=0.02 cin=1p
+ gm=0.1 gm1=0.05 fgm1=1e9
+ gm_cosine=0.02 gm_sine=0.01 fgm_decay=200e6 fgm_oscillation=400e6
+ gin_cosine=2m gin_sine=-1m fin_decay=300e6 fin_oscillation=600e6
+ gout=0.02 cout=0.5p
+ grev=-0.2m crev=-0.15p grev1=-0.3m frev1=500e6
+ grev_cosine=0.1m grev_sine=0.05m frev_decay=250e6 frev_oscillation=200e6
+ k3=12 k5=1300
+ en_white=1n in_white1=5p in_white2=10p en_rise=1n in_quadrature=8p
+ )
