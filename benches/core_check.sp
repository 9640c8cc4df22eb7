Trimmed thresholds of the drawn core
* the searches and the checks from the comparator's zero, on the core that signoff gives
.param all_frames=0
.include core_trim.cir
.end
