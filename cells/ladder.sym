v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* ladder.sym  threshold ladder with sleep switch
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 80 -10 80 710 {}
L 4 80 710 -80 710 {}
L 4 -80 710 -80 -10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=refp dir=inout}
L 4 -100 10 -80 10 {}
T {refp} -76 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=refn dir=inout}
L 4 -100 30 -80 30 {}
T {refn} -76 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=wake dir=in}
L 4 -100 50 -80 50 {}
T {wake} -76 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=mid dir=inout}
L 4 -100 70 -80 70 {}
T {mid} -76 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=tp1 dir=inout}
L 4 -100 90 -80 90 {}
T {tp1} -76 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=tp2 dir=inout}
L 4 -100 110 -80 110 {}
T {tp2} -76 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=tp3 dir=inout}
L 4 -100 130 -80 130 {}
T {tp3} -76 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=tp4 dir=inout}
L 4 -100 150 -80 150 {}
T {tp4} -76 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=tp5 dir=inout}
L 4 -100 170 -80 170 {}
T {tp5} -76 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=tp6 dir=inout}
L 4 -100 190 -80 190 {}
T {tp6} -76 184 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=tp7 dir=inout}
L 4 -100 210 -80 210 {}
T {tp7} -76 204 0 0 0.2 0.2 {}
B 5 -102.5 227.5 -97.5 232.5 {name=tp8 dir=inout}
L 4 -100 230 -80 230 {}
T {tp8} -76 224 0 0 0.2 0.2 {}
B 5 -102.5 247.5 -97.5 252.5 {name=tp9 dir=inout}
L 4 -100 250 -80 250 {}
T {tp9} -76 244 0 0 0.2 0.2 {}
B 5 -102.5 267.5 -97.5 272.5 {name=tp10 dir=inout}
L 4 -100 270 -80 270 {}
T {tp10} -76 264 0 0 0.2 0.2 {}
B 5 -102.5 287.5 -97.5 292.5 {name=tp11 dir=inout}
L 4 -100 290 -80 290 {}
T {tp11} -76 284 0 0 0.2 0.2 {}
B 5 -102.5 307.5 -97.5 312.5 {name=tp12 dir=inout}
L 4 -100 310 -80 310 {}
T {tp12} -76 304 0 0 0.2 0.2 {}
B 5 -102.5 327.5 -97.5 332.5 {name=tp13 dir=inout}
L 4 -100 330 -80 330 {}
T {tp13} -76 324 0 0 0.2 0.2 {}
B 5 -102.5 347.5 -97.5 352.5 {name=tp14 dir=inout}
L 4 -100 350 -80 350 {}
T {tp14} -76 344 0 0 0.2 0.2 {}
B 5 -102.5 367.5 -97.5 372.5 {name=tp15 dir=inout}
L 4 -100 370 -80 370 {}
T {tp15} -76 364 0 0 0.2 0.2 {}
B 5 -102.5 387.5 -97.5 392.5 {name=tn1 dir=inout}
L 4 -100 390 -80 390 {}
T {tn1} -76 384 0 0 0.2 0.2 {}
B 5 -102.5 407.5 -97.5 412.5 {name=tn2 dir=inout}
L 4 -100 410 -80 410 {}
T {tn2} -76 404 0 0 0.2 0.2 {}
B 5 -102.5 427.5 -97.5 432.5 {name=tn3 dir=inout}
L 4 -100 430 -80 430 {}
T {tn3} -76 424 0 0 0.2 0.2 {}
B 5 -102.5 447.5 -97.5 452.5 {name=tn4 dir=inout}
L 4 -100 450 -80 450 {}
T {tn4} -76 444 0 0 0.2 0.2 {}
B 5 -102.5 467.5 -97.5 472.5 {name=tn5 dir=inout}
L 4 -100 470 -80 470 {}
T {tn5} -76 464 0 0 0.2 0.2 {}
B 5 -102.5 487.5 -97.5 492.5 {name=tn6 dir=inout}
L 4 -100 490 -80 490 {}
T {tn6} -76 484 0 0 0.2 0.2 {}
B 5 -102.5 507.5 -97.5 512.5 {name=tn7 dir=inout}
L 4 -100 510 -80 510 {}
T {tn7} -76 504 0 0 0.2 0.2 {}
B 5 -102.5 527.5 -97.5 532.5 {name=tn8 dir=inout}
L 4 -100 530 -80 530 {}
T {tn8} -76 524 0 0 0.2 0.2 {}
B 5 -102.5 547.5 -97.5 552.5 {name=tn9 dir=inout}
L 4 -100 550 -80 550 {}
T {tn9} -76 544 0 0 0.2 0.2 {}
B 5 -102.5 567.5 -97.5 572.5 {name=tn10 dir=inout}
L 4 -100 570 -80 570 {}
T {tn10} -76 564 0 0 0.2 0.2 {}
B 5 -102.5 587.5 -97.5 592.5 {name=tn11 dir=inout}
L 4 -100 590 -80 590 {}
T {tn11} -76 584 0 0 0.2 0.2 {}
B 5 -102.5 607.5 -97.5 612.5 {name=tn12 dir=inout}
L 4 -100 610 -80 610 {}
T {tn12} -76 604 0 0 0.2 0.2 {}
B 5 -102.5 627.5 -97.5 632.5 {name=tn13 dir=inout}
L 4 -100 630 -80 630 {}
T {tn13} -76 624 0 0 0.2 0.2 {}
B 5 -102.5 647.5 -97.5 652.5 {name=tn14 dir=inout}
L 4 -100 650 -80 650 {}
T {tn14} -76 644 0 0 0.2 0.2 {}
B 5 -102.5 667.5 -97.5 672.5 {name=tn15 dir=inout}
L 4 -100 670 -80 670 {}
T {tn15} -76 664 0 0 0.2 0.2 {}
B 5 -102.5 687.5 -97.5 692.5 {name=vss dir=inout}
L 4 -100 690 -80 690 {}
T {vss} -76 684 0 0 0.2 0.2 {}
T {@symname} 0 715 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
