power-on reset, gm/I of the nfet mirror stack, diode-connected at the reference current
${header}
${stack}
imirror 0 mirror ${current}

.control
op
let low = v(mirror)
alter imirror dc = ${current_up}
op
let high = v(mirror)
let gm_over_i = ln(1.01) / (high - op1.low)
print gm_over_i
.endc
.end
