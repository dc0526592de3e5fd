* ----------------------------------------------------------------------------
* probe_pfet.spice : level-1 pfet answering the gm probe
* ----------------------------------------------------------------------------

* On 10 uA, gm = sqrt(2 x 180u x 10u) = 60 uS
.subckt probe_pfet D G S B
.model lvt pmos level=1 vto=-0.4 kp=180u
msky130_fd_pr__pfet_01v8_lvt D G S B lvt w=1u l=1u
.ends probe_pfet
