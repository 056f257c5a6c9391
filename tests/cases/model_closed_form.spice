model closed-form check
.control
pre_osdi build/model/lna.osdi
.endc
.include tests/cases/model_round_card.lib

Vdd vdd 0 dc 1.2
Vsrc emf 0 dc 0 ac 1
Rsrc emf port 50 noisy=0
Cboard port rfin 10n
Nlna rfin out vdd 0 lna_card
Rload out 0 1k noisy=0

.control
set num_threads=1

* operating point
op
let out_dc = v(out)
let rfin_dc = v(rfin)
let supply_ma = -i(vdd) * 1e3
echo "out_dc = $&out_dc"
echo "rfin_dc = $&rfin_dc"
echo "supply_ma = $&supply_ma"

* gain and the board capacitor's nodes at 1 GHz
ac lin 1 1g 1g
let gain = v(out) / v(rfin)
let port_re = real(v(port))
let port_im = imag(v(port))
let rfin_re = real(v(rfin))
let rfin_im = imag(v(rfin))
let gain_re = real(gain)
let gain_im = imag(gain)
echo "port_re = $&port_re"
echo "port_im = $&port_im"
echo "rfin_re = $&rfin_re"
echo "rfin_im = $&rfin_im"
echo "gain_re = $&gain_re"
echo "gain_im = $&gain_im"

* noise referred to the source EMF at 1 GHz
noise v(out) vsrc lin 1 1g 1g
let inoise = inoise_spectrum
echo "inoise = $&inoise"
.endc
.end
