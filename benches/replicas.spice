* Measuring replicas
* Extraction renames the converter's devices, so a margin takes VDS from labelled nets and
* VDSAT from one of these kit devices, which copies the node voltages of the device it
* stands for through unity-gain sources and loads nothing. They belong to the bench only.

.subckt replica_nfet d g s b w=1 l=1
edrain dcopy 0 d 0 1
egate gcopy 0 g 0 1
esource scopy 0 s 0 1
ebody bcopy 0 b 0 1
xm dcopy gcopy scopy bcopy sky130_fd_pr__nfet_01v8 w={w} l={l} as={0.29*w} ad={0.29*w} ps={2*w+0.58} pd={2*w+0.58}
.ends replica_nfet

.subckt replica_nfet_lvt d g s b w=1 l=1
edrain dcopy 0 d 0 1
egate gcopy 0 g 0 1
esource scopy 0 s 0 1
ebody bcopy 0 b 0 1
xm dcopy gcopy scopy bcopy sky130_fd_pr__nfet_01v8_lvt w={w} l={l} as={0.29*w} ad={0.29*w} ps={2*w+0.58} pd={2*w+0.58}
.ends replica_nfet_lvt

.subckt replica_pfet_lvt d g s b w=1 l=1
edrain dcopy 0 d 0 1
egate gcopy 0 g 0 1
esource scopy 0 s 0 1
ebody bcopy 0 b 0 1
xm dcopy gcopy scopy bcopy sky130_fd_pr__pfet_01v8_lvt w={w} l={l} as={0.29*w} ad={0.29*w} ps={2*w+0.58} pd={2*w+0.58}
.ends replica_pfet_lvt
