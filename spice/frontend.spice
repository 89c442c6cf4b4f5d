.subckt frontend VDDA VSS EN IREF VEH VEL VBE

* MIRROR ROW
* order: dummy H H R H H L B H H R H H dummy
* Each unit is two stacked L=20 devices, because the kit bins stop at L=20 and
* in strong inversion only length lowers the current mismatch (0.4 % ratio sigma).
* gm/ID about 5 for the stack, 60 um2 a unit
* The two devices of a unit share their middle diffusion, half of it each.
xmdummy1a VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xmdummy1b VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xmh1a midh1 IREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xmh1b VEH IREF midh1 VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xmh2a midh2 IREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xmh2b VEH IREF midh2 VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xmr1a midr1 IREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xmr1b IREF IREF midr1 VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xmh3a midh3 IREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xmh3b VEH IREF midh3 VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xmh4a midh4 IREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xmh4b VEH IREF midh4 VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xmla midl IREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xmlb VEL IREF midl VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xmba midb IREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xmbb VBE IREF midb VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xmh5a midh5 IREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xmh5b VEH IREF midh5 VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xmh6a midh6 IREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xmh6b VEH IREF midh6 VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xmr2a midr2 IREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xmr2b IREF IREF midr2 VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xmh7a midh7 IREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xmh7b VEH IREF midh7 VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xmh8a midh8 IREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xmh8b VEH IREF midh8 VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.2175 pd=3.58 ps=1.79
xmdummy2a VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xmdummy2b VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.2175 pd=3.58 ps=1.79

* POWER-DOWN CLAMP
xmoff IREF EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PNP ARRAY
* rows top to bottom: L H L / H B H / L H L
xql1 VSS VSS VEL sky130_fd_pr__pnp_05v5_W3p40L3p40
xqh1 VSS VSS VEH sky130_fd_pr__pnp_05v5_W3p40L3p40
xql2 VSS VSS VEL sky130_fd_pr__pnp_05v5_W3p40L3p40
xqh2 VSS VSS VEH sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40
xqh3 VSS VSS VEH sky130_fd_pr__pnp_05v5_W3p40L3p40
xql3 VSS VSS VEL sky130_fd_pr__pnp_05v5_W3p40L3p40
xqh4 VSS VSS VEH sky130_fd_pr__pnp_05v5_W3p40L3p40
xql4 VSS VSS VEL sky130_fd_pr__pnp_05v5_W3p40L3p40

* DUMMY RING
xqdummy1 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy2 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy4 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy6 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy7 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy8 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy9 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends frontend
