* run at ss_hot
.param cells=1
xsipm in cathode sipm nf={cells} n=3600 t0=300n amp=1
.end
