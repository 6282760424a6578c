${count} pairs of ${model} l=${l} at ${voltage} V, mismatch ${state}
${header}

* pair k: xak and xbk, each on its own source, body on ground
${pairs}

.control
op
${prints}
.endc
.end
