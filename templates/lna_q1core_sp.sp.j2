{{ cell }} sp bench, written by aalna views from templates/lna_q1core_sp.sp.j2 and design/lna.sizes.toml
* The bias is the op bench's. Port 1 drives the base and port 2 takes the collector, both 50 ohm through
* DC blocks, with the emitter grounded. gp_20g_db is the operating power gain |S21|^2/(1-|S11|^2): the gain
* into 50 ohm once a lossless network matches the input conjugately, as {{ matched_by }} will.

vdd vdd 0 {vdd}
lchoke vdd out 10n

{% include "core_bias.sp.j2" %}
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 p1 in 10p
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
cblock2 p2 out 10p

xdut in emit out vcas vbias 0 {{ cell }}
vemit emit 0 0

.control
set num_threads=1
sp lin 1 20e9 20e9
let y21_20g_ms = mag(y_2_1) * 1000
let s21_20g_db = db(s_2_1)
let s11_20g_db = db(s_1_1)
let gp_20g_db = 10 * log10(mag(s_2_1)^2 / (1 - mag(s_1_1)^2))
print y21_20g_ms
print s21_20g_db
print s11_20g_db
print gp_20g_db
.endc
.end
