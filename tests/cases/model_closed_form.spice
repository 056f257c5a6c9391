model closed-form check
.control
pre_osdi build/model/lna.osdi
.endc
.include tests/cases/model_round_card.lib

Vdd vdd 0 dc 1.2

* resistive source
Vsrc emf 0 dc 0 ac 1
Rsrc emf port 50 noisy=0
Cboard port rfin 10n
Nlna rfin out vdd 0 lna_card
Rload out 0 1k noisy=0

* source with 8 nH in series
Vind emfl 0 dc 0 ac 1
Rind emfl portl 50 noisy=0
Lind portl boardl 8n
Cindboard boardl rfinl 10n
Nind rfinl outl vdd 0 lna_card
Rindload outl 0 1k noisy=0

* current into out, input terminated by the source
Irev 0 outr dc 0 ac 1
Rrevsrc portr 0 50 noisy=0
Crevboard portr rfinr 10n
Nrev rfinr outr vdd 0 lna_card
Rrevload outr 0 1k noisy=0

.control
set num_threads=1

* operating point
op
let out_dc = v(out)
let rfin_dc = v(rfin)
let supply_ma = -i(vdd) * 1e3 / 3
echo "out_dc = $&out_dc"
echo "rfin_dc = $&rfin_dc"
echo "supply_ma = $&supply_ma"

* gain and the board capacitor's nodes at 1 GHz
alter vind acmag=0
ac lin 1 1g 1g
let gain = v(out) / v(rfin)
let rfin_re = real(v(rfin))
let rfin_im = imag(v(rfin))
let gain_re = real(gain)
let gain_im = imag(gain)
echo "rfin_re = $&rfin_re"
echo "rfin_im = $&rfin_im"
echo "gain_re = $&gain_re"
echo "gain_im = $&gain_im"

* reverse ratio and output impedance with the input terminated
let reverse = v(rfinr) / v(outr)
let reverse_re = real(reverse)
let reverse_im = imag(reverse)
let outr_re = real(v(outr))
let outr_im = imag(v(outr))
echo "reverse_re = $&reverse_re"
echo "reverse_im = $&reverse_im"
echo "outr_re = $&outr_re"
echo "outr_im = $&outr_im"
alter irev acmag=0

* noise referred to the source EMF at 1 GHz
noise v(out) vsrc lin 1 1g 1g
let inoise = inoise_spectrum
echo "inoise = $&inoise"

* the same behind the inductor
alter vsrc acmag=0
alter vind acmag=1
noise v(outl) vind lin 1 1g 1g
let inoise_inductor = inoise_spectrum
echo "inoise_inductor = $&inoise_inductor"
.endc
.end
