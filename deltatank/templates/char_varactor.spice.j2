{% import "devices.j2" as d %}
* char_varactor: one sg13_hv_svaricap unit of {{ block }} (w {{ w }} um, l {{ l }} um, Nx {{ nx }}),
* driven differentially between its gates as the secondary drives it, gates at 0 V DC (the
* block's gate resistors return them to ground), well at each VTUNE; at {{ f }} Hz:
*   C = Im(Y)/w and Q = Im(Y)/Re(Y) of the differential admittance
* corner {{ corner.name }}, {{ temp }} C (deltatank.size, milestone-1 hand analysis)
.lib cornerMOShv.lib {{ corner.mos_hv }}
.option temp={{ temp }} tnom=27

Vg1 G1 0 dc 0 ac 0.5
Vg2 G2 0 dc 0 ac 0.5 180
Vw W 0 0
{{ d.svaricap("sim", "V", "G1", "W", "G2", "0", w, l, nx) }}

.control
set wr_singlescale
echo "vtune c q" > cv.txt
{% for vt in vtunes %}
alter Vw dc = {{ vt }}
ac lin 1 {{ f }} {{ f }}
let yd = -(i(Vg1) - i(Vg2)) / 2
let cap = imag(yd) / (2 * pi * real(frequency))
let q = imag(yd) / real(yd)
let vt = {{ vt }}
print vt cap q >> cv.txt
{% endfor %}
quit
.endc
.end
