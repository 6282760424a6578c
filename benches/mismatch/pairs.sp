${count} pairs of ${model} w=${w} l=${l} at vgs=${vgs} vds=${vds}, mismatch on
${header}
vg g 0 ${vgs}

* pair k: xak and xbk, each drain on its own source
${pairs}

.control
op
${prints}
.endc
.end
