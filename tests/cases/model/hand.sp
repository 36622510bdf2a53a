model step with round numbers, for a recovery worked out by hand

.param sign=1 ra=70e9
.model channel flutia_model ci=100f cacq=2p vint_low=-0.4 vint_high=0.4 rdcd=1e-5 taud=0
+ c1=50f c2=8.8p ra={ra} ilim_pos=1 ilim_neg=1 rf=0.6meg rs=6meg gdc1=-10n gdc2=0 vh0=0.6 vctl=0.9

nchannel in out vint vh vref rst fast channel
vref vref 0 0.7
vrst rst 0 0
vfast fast 0 0
isense 0 in dc 0 ac 1 pwl(0 0 10m 0 10.001m {sign * 1n})
cload out 0 5p

.control
pre_osdi flutia.osdi
ac lin 1 10k 10k
let zt_mohm = mag(v(out)) / 1e6
print zt_mohm
tran 10u 300m 0 20u
let verr = v(vint) - v(vref)
wrdata step.dat verr
.endc
.end
