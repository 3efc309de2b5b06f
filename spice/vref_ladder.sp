* Reference ladder
.subckt vref_ladder code5 code4 code3 code2 code1 code0 vref vdd vss

* invert codes
XMI0N codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI0P codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI1P codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI3P codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4N codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI4P codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI5N codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI5P codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drop 1.5 V so the string top sits at 294 mV, 2 % under a sixth of vdd to keep the step below 5 mV at ff
XRT vdd t64 vss sky130_fd_pr__res_high_po w=1 l=72.1

* string of 64 units, 72.7 ohm each
XRS0 t1 vss vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS1 t2 t1 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS2 t3 t2 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS3 t4 t3 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS4 t5 t4 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS5 t6 t5 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS6 t7 t6 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS7 t8 t7 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS8 t9 t8 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS9 t10 t9 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS10 t11 t10 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS11 t12 t11 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS12 t13 t12 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS13 t14 t13 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS14 t15 t14 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS15 t16 t15 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS16 t17 t16 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS17 t18 t17 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS18 t19 t18 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS19 t20 t19 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS20 t21 t20 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS21 t22 t21 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS22 t23 t22 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS23 t24 t23 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS24 t25 t24 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS25 t26 t25 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS26 t27 t26 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS27 t28 t27 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS28 t29 t28 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS29 t30 t29 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS30 t31 t30 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS31 t32 t31 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS32 t33 t32 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS33 t34 t33 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS34 t35 t34 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS35 t36 t35 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS36 t37 t36 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS37 t38 t37 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS38 t39 t38 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS39 t40 t39 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS40 t41 t40 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS41 t42 t41 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS42 t43 t42 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS43 t44 t43 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS44 t45 t44 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS45 t46 t45 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS46 t47 t46 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS47 t48 t47 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS48 t49 t48 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS49 t50 t49 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS50 t51 t50 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS51 t52 t51 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS52 t53 t52 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS53 t54 t53 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS54 t55 t54 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS55 t56 t55 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS56 t57 t56 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS57 t58 t57 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS58 t59 t58 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS59 t60 t59 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS60 t61 t60 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS61 t62 t61 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS62 t63 t62 vss sky130_fd_pr__res_high_po w=8 l=0.5
XRS63 t64 t63 vss sky130_fd_pr__res_high_po w=8 l=0.5

* select tap, code0 at the leaves, NMOS alone because every tap lies below 300 mV
XMS0_0 vss codeb0 m0_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_1 t1 code0 m0_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_2 t2 codeb0 m0_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_3 t3 code0 m0_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_4 t4 codeb0 m0_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_5 t5 code0 m0_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_6 t6 codeb0 m0_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_7 t7 code0 m0_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_8 t8 codeb0 m0_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_9 t9 code0 m0_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_10 t10 codeb0 m0_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_11 t11 code0 m0_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_12 t12 codeb0 m0_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_13 t13 code0 m0_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_14 t14 codeb0 m0_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_15 t15 code0 m0_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_16 t16 codeb0 m0_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_17 t17 code0 m0_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_18 t18 codeb0 m0_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_19 t19 code0 m0_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_20 t20 codeb0 m0_10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_21 t21 code0 m0_10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_22 t22 codeb0 m0_11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_23 t23 code0 m0_11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_24 t24 codeb0 m0_12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_25 t25 code0 m0_12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_26 t26 codeb0 m0_13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_27 t27 code0 m0_13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_28 t28 codeb0 m0_14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_29 t29 code0 m0_14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_30 t30 codeb0 m0_15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_31 t31 code0 m0_15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_32 t32 codeb0 m0_16 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_33 t33 code0 m0_16 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_34 t34 codeb0 m0_17 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_35 t35 code0 m0_17 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_36 t36 codeb0 m0_18 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_37 t37 code0 m0_18 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_38 t38 codeb0 m0_19 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_39 t39 code0 m0_19 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_40 t40 codeb0 m0_20 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_41 t41 code0 m0_20 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_42 t42 codeb0 m0_21 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_43 t43 code0 m0_21 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_44 t44 codeb0 m0_22 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_45 t45 code0 m0_22 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_46 t46 codeb0 m0_23 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_47 t47 code0 m0_23 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_48 t48 codeb0 m0_24 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_49 t49 code0 m0_24 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_50 t50 codeb0 m0_25 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_51 t51 code0 m0_25 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_52 t52 codeb0 m0_26 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_53 t53 code0 m0_26 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_54 t54 codeb0 m0_27 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_55 t55 code0 m0_27 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_56 t56 codeb0 m0_28 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_57 t57 code0 m0_28 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_58 t58 codeb0 m0_29 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_59 t59 code0 m0_29 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_60 t60 codeb0 m0_30 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_61 t61 code0 m0_30 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_62 t62 codeb0 m0_31 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS0_63 t63 code0 m0_31 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16

XMS1_0 m0_0 codeb1 m1_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_1 m0_1 code1 m1_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_2 m0_2 codeb1 m1_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_3 m0_3 code1 m1_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_4 m0_4 codeb1 m1_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_5 m0_5 code1 m1_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_6 m0_6 codeb1 m1_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_7 m0_7 code1 m1_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_8 m0_8 codeb1 m1_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_9 m0_9 code1 m1_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_10 m0_10 codeb1 m1_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_11 m0_11 code1 m1_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_12 m0_12 codeb1 m1_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_13 m0_13 code1 m1_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_14 m0_14 codeb1 m1_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_15 m0_15 code1 m1_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_16 m0_16 codeb1 m1_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_17 m0_17 code1 m1_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_18 m0_18 codeb1 m1_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_19 m0_19 code1 m1_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_20 m0_20 codeb1 m1_10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_21 m0_21 code1 m1_10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_22 m0_22 codeb1 m1_11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_23 m0_23 code1 m1_11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_24 m0_24 codeb1 m1_12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_25 m0_25 code1 m1_12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_26 m0_26 codeb1 m1_13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_27 m0_27 code1 m1_13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_28 m0_28 codeb1 m1_14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_29 m0_29 code1 m1_14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_30 m0_30 codeb1 m1_15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS1_31 m0_31 code1 m1_15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16

XMS2_0 m1_0 codeb2 m2_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_1 m1_1 code2 m2_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_2 m1_2 codeb2 m2_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_3 m1_3 code2 m2_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_4 m1_4 codeb2 m2_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_5 m1_5 code2 m2_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_6 m1_6 codeb2 m2_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_7 m1_7 code2 m2_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_8 m1_8 codeb2 m2_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_9 m1_9 code2 m2_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_10 m1_10 codeb2 m2_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_11 m1_11 code2 m2_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_12 m1_12 codeb2 m2_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_13 m1_13 code2 m2_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_14 m1_14 codeb2 m2_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2_15 m1_15 code2 m2_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16

XMS3_0 m2_0 codeb3 m3_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS3_1 m2_1 code3 m3_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS3_2 m2_2 codeb3 m3_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS3_3 m2_3 code3 m3_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS3_4 m2_4 codeb3 m3_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS3_5 m2_5 code3 m3_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS3_6 m2_6 codeb3 m3_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS3_7 m2_7 code3 m3_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16

XMS4_0 m3_0 codeb4 m4_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS4_1 m3_1 code4 m4_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS4_2 m3_2 codeb4 m4_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS4_3 m3_3 code4 m4_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16

XMS5_0 m4_0 codeb5 vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS5_1 m4_1 code5 vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16

* hold vref against the preamp's kickback
* About 1 pF, for +-5 mV of bounce on the channel's data at tt against +-15 mV with 0.2 pF. A step from code 0
* to 63 settles to 1 LSB in 20.7 to 38.6 ns over the corners, the slowest at ss.
XCD vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends
