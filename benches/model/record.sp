the channel's model: 10 kHz transimpedance and a 1 nA step

.model channel flutia_model ci={m_ci} cacq={m_cacq} vint_low={m_vint_low} vint_high={m_vint_high}
+ rdcd={m_rdcd} taud={m_taud} c1={m_c1} c2={m_c2} ra={m_ra} ilim_pos={m_ilim_pos} ilim_neg={m_ilim_neg}
+ rf={m_rf} rs={m_rs} gdc1={m_gdc1} gdc2={m_gdc2} vh0={m_vh0} vctl={dvdd/2}

* released channel on the transistors' vref, with the bench's source and loads
.param sign=1 tstep=10m
.csparam record_s = {m_record}
nchannel in out vint vh vref rst fast channel
vref vref 0 {m_vref}
vrst rst 0 0
vfast fast 0 0
csense in 0 1p
isense 0 in dc 0 ac 1 pwl(0 0 {tstep} 0 {tstep + 1u} {sign * 1n})
cload out 0 5p
cdc vh 0 1p

.control
pre_osdi flutia.osdi
ac lin 1 10k 10k
let zt_model_mohm = mag(v(out)) / 1e6
print zt_model_mohm

tran 10u $&record_s 0 20u
let verr = v(vint) - v(vref)
wrdata step_pos.dat verr
alterparam sign = -1
reset
tran 10u $&record_s 0 20u
let verr = v(vint) - v(vref)
wrdata step_neg.dat verr
.endc
.end
