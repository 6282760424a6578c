nominal gate voltage and gm/I of ${model} w=${w} l=${l} at ${current}
${header}
* diode-connected device sets the gate voltage
xdiode g g 0 0 ${model} w=${w} l=${l}
iref ${reference} ${current}

* same device at that gate voltage and the bench's drain voltage
xbias d gate 0 0 ${model} w=${w} l=${l}
vgate gate 0 0
vd d 0 ${vds}

.control
op
let vgs = v(g)
print vgs
alter vgate dc = vgs
op
let id = i(vd)
print id
alter vgate dc = op1.vgs + ${step}
op
let id_up = i(vd)
print id_up
alter vgate dc = op1.vgs - ${step}
op
let id_down = i(vd)
print id_down
.endc
.end
