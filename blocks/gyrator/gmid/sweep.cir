gm/Id sweep of single kit devices
.lib @MODELS@ @PROCESS@
.temp @TEMP@

* DRIVE
* Nmos gates and drains sit at +vgs and +vds, pmos ones at -vgs and -vds; every source and bulk is at 0.
vg gn 0 0
egp gp 0 gn 0 -1
vdn dn 0 @VDS@
vdp dp 0 -@VDS@

* DEVICES
@DEVICES@

.control
set num_threads=1
foreach vgs @VGS@
  alter vg dc = $vgs
  op
@PROBES@
end
.endc
.end
