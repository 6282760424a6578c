steering switch at the compliance point, ${corner}
.lib ${kit}/libs.tech/combined/sky130.lib.spice ${corner}

* 1 um switch: gate at the least supply, drain at the compliance point, source the drop below it
xswitch d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=${length}
vgate g 0 ${gate}
vdrain d 0 ${drain}
vsource s 0 ${source}

.control
foreach temperature ${temperatures}
  set temp = $$temperature
  op
  let id = -i(vdrain)
  echo "switch $$temperature $$&id"
end
.endc
.end
