* kit models at ${process}, res ${res}, cap ${cap}, as the sign-off decks load them
.param MC_MM_SWITCH=${mismatch}
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include ${kit}/libs.tech/combined/continuous/parameters_fet_${process}.spice
.include ${kit}/libs.tech/combined/continuous/parameters_res_${res_parameters}.spice
.include ${kit}/libs.tech/combined/continuous/parameters_cap_${cap_parameters}.spice
.include ${kit}/libs.tech/combined/continuous/models_global.spice
.include ${kit}/libs.tech/combined/continuous/models_fet.spice
.include ${kit}/libs.tech/combined/continuous/models_bjt.spice
.include ${kit}/libs.tech/combined/continuous/models_diodes.spice
.include ${kit}/libs.tech/combined/continuous/models_resistors.spice
.include ${kit}/libs.tech/combined/continuous/models_capacitors.spice
.include ${kit}/libs.tech/combined/corners/${process}.spice
.include ${kit}/libs.tech/combined/corners/${process}/specialized_cells.spice
.include ${kit}/libs.tech/combined/rescap/res_${res}__cap_${cap}.spice
.include ${kit}/libs.tech/combined/rescap/res_${res}__cap_${cap}__lin.spice
.option seed=${seed}
.temp ${temp}
