* guibisar converter core

.subckt adc_core VINP VINN VREF CLK SAMPLE CMP_EN
+ DACP8 DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0
+ DACN8 DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0
+ Q VDD VSS

* sampling switch pair, with each switch's feedthrough replica fed from the other input
Xswitch VINP VINN TOPP TOPN SAMPLE VDD VSS bootstrap

* arrays, dummy unit held at VREF
Xarray_p TOPP PLATEP8 PLATEP7 PLATEP6 PLATEP5 PLATEP4 PLATEP3 PLATEP2 PLATEP1 PLATEP0 VREFA VSS cdac
Xarray_n TOPN PLATEN8 PLATEN7 PLATEN6 PLATEN5 PLATEN4 PLATEN3 PLATEN2 PLATEN1 PLATEN0 VREFA VSS cdac

* top-plate wiring between leaves
* The array's own sheet is extracted with it. About 25 um of 1 um Metal5 joins each sheet to its
* switch above and to the comparator beside it, at about 0.1 fF/um with its fringe and vias.
Ctop_p TOPP VSS 4f
Ctop_n TOPN VSS 4f

* plate drivers, positive side
* The unit is repeated with its group down to 64 units, below which one unit is enough.
Xdriver_p8_0 DACP8 DRIVEP8 VDD VREFA VSS plate_driver
Xdriver_p8_1 DACP8 DRIVEP8 VDD VREFA VSS plate_driver
Xdriver_p8_2 DACP8 DRIVEP8 VDD VREFA VSS plate_driver
Xdriver_p8_3 DACP8 DRIVEP8 VDD VREFA VSS plate_driver
Xdriver_p8_4 DACP8 DRIVEP8 VDD VREFA VSS plate_driver
Xdriver_p8_5 DACP8 DRIVEP8 VDD VREFA VSS plate_driver
Xdriver_p8_6 DACP8 DRIVEP8 VDD VREFA VSS plate_driver
Xdriver_p8_7 DACP8 DRIVEP8 VDD VREFA VSS plate_driver
Xdriver_p7_0 DACP7 DRIVEP7 VDD VREFA VSS plate_driver
Xdriver_p7_1 DACP7 DRIVEP7 VDD VREFA VSS plate_driver
Xdriver_p7_2 DACP7 DRIVEP7 VDD VREFA VSS plate_driver
Xdriver_p7_3 DACP7 DRIVEP7 VDD VREFA VSS plate_driver
Xdriver_p6_0 DACP6 DRIVEP6 VDD VREFA VSS plate_driver
Xdriver_p6_1 DACP6 DRIVEP6 VDD VREFA VSS plate_driver
Xdriver_p5 DACP5 DRIVEP5 VDD VREFA VSS plate_driver
Xdriver_p4 DACP4 DRIVEP4 VDD VREFA VSS plate_driver
Xdriver_p3 DACP3 DRIVEP3 VDD VREFA VSS plate_driver
Xdriver_p2 DACP2 DRIVEP2 VDD VREFA VSS plate_driver
Xdriver_p1 DACP1 DRIVEP1 VDD VREFA VSS plate_driver
Xdriver_p0 DACP0 DRIVEP0 VDD VREFA VSS plate_driver

* plate lines, positive side
* Each line runs on Metal2 along its units' outputs in the row below the array and up to the
* array's edge, at about 0.15 fF/um and 0.3 ohm/um: 40 um for the 256 group, 25 um for the 128,
* 18 um for the 64 and 15 um for the others.
Rline_p8 DRIVEP8 PLATEP8 12
Cline_p8 PLATEP8 VSS 6f
Rline_p7 DRIVEP7 PLATEP7 8
Cline_p7 PLATEP7 VSS 4f
Rline_p6 DRIVEP6 PLATEP6 6
Cline_p6 PLATEP6 VSS 3f
Rline_p5 DRIVEP5 PLATEP5 5
Cline_p5 PLATEP5 VSS 2f
Rline_p4 DRIVEP4 PLATEP4 5
Cline_p4 PLATEP4 VSS 2f
Rline_p3 DRIVEP3 PLATEP3 5
Cline_p3 PLATEP3 VSS 2f
Rline_p2 DRIVEP2 PLATEP2 5
Cline_p2 PLATEP2 VSS 2f
Rline_p1 DRIVEP1 PLATEP1 5
Cline_p1 PLATEP1 VSS 2f
Rline_p0 DRIVEP0 PLATEP0 5
Cline_p0 PLATEP0 VSS 2f

* plate drivers, negative side
* The unit is repeated with its group down to 64 units, below which one unit is enough.
Xdriver_n8_0 DACN8 DRIVEN8 VDD VREFA VSS plate_driver
Xdriver_n8_1 DACN8 DRIVEN8 VDD VREFA VSS plate_driver
Xdriver_n8_2 DACN8 DRIVEN8 VDD VREFA VSS plate_driver
Xdriver_n8_3 DACN8 DRIVEN8 VDD VREFA VSS plate_driver
Xdriver_n8_4 DACN8 DRIVEN8 VDD VREFA VSS plate_driver
Xdriver_n8_5 DACN8 DRIVEN8 VDD VREFA VSS plate_driver
Xdriver_n8_6 DACN8 DRIVEN8 VDD VREFA VSS plate_driver
Xdriver_n8_7 DACN8 DRIVEN8 VDD VREFA VSS plate_driver
Xdriver_n7_0 DACN7 DRIVEN7 VDD VREFA VSS plate_driver
Xdriver_n7_1 DACN7 DRIVEN7 VDD VREFA VSS plate_driver
Xdriver_n7_2 DACN7 DRIVEN7 VDD VREFA VSS plate_driver
Xdriver_n7_3 DACN7 DRIVEN7 VDD VREFA VSS plate_driver
Xdriver_n6_0 DACN6 DRIVEN6 VDD VREFA VSS plate_driver
Xdriver_n6_1 DACN6 DRIVEN6 VDD VREFA VSS plate_driver
Xdriver_n5 DACN5 DRIVEN5 VDD VREFA VSS plate_driver
Xdriver_n4 DACN4 DRIVEN4 VDD VREFA VSS plate_driver
Xdriver_n3 DACN3 DRIVEN3 VDD VREFA VSS plate_driver
Xdriver_n2 DACN2 DRIVEN2 VDD VREFA VSS plate_driver
Xdriver_n1 DACN1 DRIVEN1 VDD VREFA VSS plate_driver
Xdriver_n0 DACN0 DRIVEN0 VDD VREFA VSS plate_driver

* plate lines, negative side
* Each line runs on Metal2 along its units' outputs in the row below the array and up to the
* array's edge, at about 0.15 fF/um and 0.3 ohm/um: 40 um for the 256 group, 25 um for the 128,
* 18 um for the 64 and 15 um for the others.
Rline_n8 DRIVEN8 PLATEN8 12
Cline_n8 PLATEN8 VSS 6f
Rline_n7 DRIVEN7 PLATEN7 8
Cline_n7 PLATEN7 VSS 4f
Rline_n6 DRIVEN6 PLATEN6 6
Cline_n6 PLATEN6 VSS 3f
Rline_n5 DRIVEN5 PLATEN5 5
Cline_n5 PLATEN5 VSS 2f
Rline_n4 DRIVEN4 PLATEN4 5
Cline_n4 PLATEN4 VSS 2f
Rline_n3 DRIVEN3 PLATEN3 5
Cline_n3 PLATEN3 VSS 2f
Rline_n2 DRIVEN2 PLATEN2 5
Cline_n2 PLATEN2 VSS 2f
Rline_n1 DRIVEN1 PLATEN1 5
Cline_n1 PLATEN1 VSS 2f
Rline_n0 DRIVEN0 PLATEN0 5
Cline_n0 PLATEN0 VSS 2f

* reference distribution
Rvref VREF VREFA 1
Xdecap VREFA VSS vref_decap

* comparator and its clock delay
Xclock_delay CLKD CLK VDD VSS sg13g2_dlygate4sd3_1
Xcomparator TOPP TOPN CLKD CMP_EN Q VDD VSS comparator
.ends adc_core
