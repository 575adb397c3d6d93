{% import "devices.j2" as d %}
* char_passives: the kit's MIM capacitance at two square sizes (area and perimeter
* coefficients that size Cbias and C_F) and the block's poly resistors at DC
* (deltatank.size, milestone-1 hand analysis); corner {{ corner.name }}, {{ temp }} C
.lib cornerCAP.lib {{ corner.cap }}
.lib cornerRES.lib {{ corner.res }}
.option temp={{ temp }} tnom=27
{% for a in sides %}
Va{{ loop.index }} A{{ loop.index }} 0 dc 0 ac 1
{{ d.cmim("sim", loop.index|string, "A%d" % loop.index, "0", a, a) }}
{% endfor %}
{% for name, w, l in resistors %}
Vr{{ name }} R{{ name }} 0 dc 0.1
{{ d.rppd("sim", name, "R%s" % name, "0", "0", w, l) }}
{% endfor %}
.control
op
echo "name r" > res.txt
{% for name, w, l in resistors %}
let r = -0.1 / i(Vr{{ name }})
print r >> res.txt
{% endfor %}
ac lin 1 {{ f }} {{ f }}
echo "side c" > cmim.txt
{% for a in sides %}
let side = {{ a }}
let cap = -imag(i(Va{{ loop.index }})) / (2 * pi * real(frequency))
print side cap >> cmim.txt
{% endfor %}
quit
.endc
.end
