Core trim codes on the floating top plates
* every frame, with the searches under a 3-sigma offset and the step at the trimmed code
.param all_frames=1
.include ../spice/core.spice
.include core_trim.cir
.end
