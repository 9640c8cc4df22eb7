* Reference of the converter
* vrefp and vrefn are vcm plus and minus vr/2 at every corner and sample. The value makes the b1
* step 32 LSB of input on the typical netlist: vr_for_32_lsb = 0.83141 V at tt in
* `signoff sim signoff/pestle_sar.toml cdac --corner tt`, a run made with vr = 0.8314 V on the
* final comparator (6.5/1.15 um input pair) and the native-nfet sampler with its 45 um cal select
* (an earlier run with vr = 0.8320 V and a 30 um cal select gave 0.83142 V).
.param vr=0.8314
