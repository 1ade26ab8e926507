Increment lane of rca4 in the whole block, ports behind INV_1, routed wire, 10 fF on every output
* Written by python3 benches/inc_block_deck.py benches/inc_block.toml, from the vectors of that description,
* block/rca4/rca4.v, benches/rca4_wire.toml and cells/max_capacitance.toml.

* complements of the block's input ports, inverted again by each port's INV_1 driver
VSA0 sa0 0 PWL(0 {vdd} 90n {vdd} 90.1n 0 96n 0 96.1n {vdd} 102n {vdd} 102.1n 0
+ 108n 0 108.1n {vdd} 114n {vdd} 114.1n 0 120n 0 120.1n {vdd} 126n {vdd} 126.1n 0
+ 132n 0 132.1n {vdd} 138n {vdd} 138.1n 0 144n 0 144.1n {vdd} 150n {vdd} 150.1n 0
+ 156n 0 156.1n {vdd} 162n {vdd} 162.1n 0 168n 0 168.1n {vdd} 174n {vdd} 174.1n 0
+ 180n 0 180.1n {vdd} 258n {vdd} 258.1n 0 264n 0 264.1n {vdd} 270n {vdd} 270.1n 0
+ 276n 0 276.1n {vdd} 282n {vdd} 282.1n 0 288n 0 288.1n {vdd} 294n {vdd} 294.1n 0
+ 300n 0 300.1n {vdd} 306n {vdd} 306.1n 0 312n 0 312.1n {vdd} 318n {vdd} 318.1n 0
+ 324n 0 324.1n {vdd} 330n {vdd} 330.1n 0 336n 0 336.1n {vdd} 342n {vdd} 342.1n 0
+ 348n 0 348.1n {vdd} 414n {vdd} 414.1n 0 420n 0 420.1n {vdd} 426n {vdd} 426.1n 0
+ 432n 0 432.1n {vdd} 438n {vdd} 438.1n 0 444n 0 444.1n {vdd} 450n {vdd} 450.1n 0
+ 456n 0 456.1n {vdd} 462n {vdd} 462.1n 0 468n 0 468.1n {vdd} 474n {vdd} 474.1n 0
+ 480n 0 480.1n {vdd} 486n {vdd} 486.1n 0 492n 0 492.1n {vdd} 498n {vdd} 498.1n 0
+ 504n 0 504.1n {vdd} 558n {vdd} 558.1n 0 564n 0 564.1n {vdd} 570n {vdd} 570.1n 0
+ 576n 0 576.1n {vdd} 582n {vdd} 582.1n 0 588n 0 588.1n {vdd} 594n {vdd} 594.1n 0
+ 600n 0 600.1n {vdd} 606n {vdd} 606.1n 0 612n 0 612.1n {vdd} 618n {vdd} 618.1n 0
+ 624n 0 624.1n {vdd} 630n {vdd} 630.1n 0 636n 0 636.1n {vdd} 642n {vdd} 642.1n 0
+ 648n 0 648.1n {vdd} 690n {vdd} 690.1n 0 696n 0 696.1n {vdd} 702n {vdd} 702.1n 0
+ 708n 0 708.1n {vdd} 714n {vdd} 714.1n 0 720n 0 720.1n {vdd} 726n {vdd} 726.1n 0
+ 732n 0 732.1n {vdd} 738n {vdd} 738.1n 0 744n 0 744.1n {vdd} 750n {vdd} 750.1n 0
+ 756n 0 756.1n {vdd} 762n {vdd} 762.1n 0 768n 0 768.1n {vdd} 774n {vdd} 774.1n 0
+ 780n 0 780.1n {vdd} 810n {vdd} 810.1n 0 816n 0 816.1n {vdd} 822n {vdd} 822.1n 0
+ 828n 0 828.1n {vdd} 834n {vdd} 834.1n 0 840n 0 840.1n {vdd} 846n {vdd} 846.1n 0
+ 852n 0 852.1n {vdd} 858n {vdd} 858.1n 0 864n 0 864.1n {vdd} 870n {vdd} 870.1n 0
+ 876n 0 876.1n {vdd} 882n {vdd} 882.1n 0 888n 0 888.1n {vdd} 894n {vdd} 894.1n 0
+ 900n 0 900.1n {vdd} 918n {vdd} 918.1n 0 924n 0 924.1n {vdd} 930n {vdd} 930.1n 0
+ 936n 0 936.1n {vdd} 942n {vdd} 942.1n 0 948n 0 948.1n {vdd} 954n {vdd} 954.1n 0
+ 960n 0 960.1n {vdd} 966n {vdd} 966.1n 0 972n 0 972.1n {vdd} 978n {vdd} 978.1n 0
+ 984n 0 984.1n {vdd} 990n {vdd} 990.1n 0 996n 0 996.1n {vdd} 1002n {vdd} 1002.1n 0
+ 1008n 0 1008.1n {vdd} 1014n {vdd} 1014.1n 0 1020n 0 1020.1n {vdd} 1026n {vdd} 1026.1n 0
+ 1032n 0 1032.1n {vdd} 1038n {vdd} 1038.1n 0 1044n 0 1044.1n {vdd} 1050n {vdd} 1050.1n 0
+ 1056n 0 1056.1n {vdd} 1062n {vdd} 1062.1n 0 1068n 0 1068.1n {vdd} 1074n {vdd} 1074.1n 0
+ 1080n 0 1080.1n {vdd} 1086n {vdd} 1086.1n 0 1092n 0 1092.1n {vdd} 1098n {vdd} 1098.1n 0
+ 1440n 0 1440.1n {vdd})
VSA1 sa1 0 PWL(0 {vdd} 42n {vdd} 42.1n 0 48n 0 48.1n {vdd} 54n {vdd} 54.1n 0
+ 60n 0 60.1n {vdd} 66n {vdd} 66.1n 0 72n 0 72.1n {vdd} 78n {vdd} 78.1n 0
+ 84n 0 84.1n {vdd} 138n {vdd} 138.1n 0 144n 0 144.1n {vdd} 150n {vdd} 150.1n 0
+ 156n 0 156.1n {vdd} 162n {vdd} 162.1n 0 168n 0 168.1n {vdd} 174n {vdd} 174.1n 0
+ 180n 0 180.1n {vdd} 210n {vdd} 210.1n 0 216n 0 216.1n {vdd} 222n {vdd} 222.1n 0
+ 228n 0 228.1n {vdd} 234n {vdd} 234.1n 0 240n 0 240.1n {vdd} 246n {vdd} 246.1n 0
+ 252n 0 252.1n {vdd} 306n {vdd} 306.1n 0 312n 0 312.1n {vdd} 318n {vdd} 318.1n 0
+ 324n 0 324.1n {vdd} 330n {vdd} 330.1n 0 336n 0 336.1n {vdd} 342n {vdd} 342.1n 0
+ 348n 0 348.1n {vdd} 366n {vdd} 366.1n 0 372n 0 372.1n {vdd} 378n {vdd} 378.1n 0
+ 384n 0 384.1n {vdd} 390n {vdd} 390.1n 0 396n 0 396.1n {vdd} 402n {vdd} 402.1n 0
+ 408n 0 408.1n {vdd} 462n {vdd} 462.1n 0 468n 0 468.1n {vdd} 474n {vdd} 474.1n 0
+ 480n 0 480.1n {vdd} 486n {vdd} 486.1n 0 492n 0 492.1n {vdd} 498n {vdd} 498.1n 0
+ 504n 0 504.1n {vdd} 510n {vdd} 510.1n 0 516n 0 516.1n {vdd} 522n {vdd} 522.1n 0
+ 528n 0 528.1n {vdd} 534n {vdd} 534.1n 0 540n 0 540.1n {vdd} 546n {vdd} 546.1n 0
+ 552n 0 552.1n {vdd} 606n {vdd} 606.1n 0 612n 0 612.1n {vdd} 618n {vdd} 618.1n 0
+ 624n 0 624.1n {vdd} 630n {vdd} 630.1n 0 636n 0 636.1n {vdd} 642n {vdd} 642.1n 0
+ 690n 0 690.1n {vdd} 696n {vdd} 696.1n 0 702n 0 702.1n {vdd} 708n {vdd} 708.1n 0
+ 714n 0 714.1n {vdd} 720n {vdd} 720.1n 0 726n 0 726.1n {vdd} 732n {vdd} 732.1n 0
+ 810n 0 810.1n {vdd} 816n {vdd} 816.1n 0 822n 0 822.1n {vdd} 828n {vdd} 828.1n 0
+ 834n 0 834.1n {vdd} 840n {vdd} 840.1n 0 846n 0 846.1n {vdd} 852n {vdd} 852.1n 0
+ 918n 0 918.1n {vdd} 924n {vdd} 924.1n 0 930n 0 930.1n {vdd} 936n {vdd} 936.1n 0
+ 942n 0 942.1n {vdd} 948n {vdd} 948.1n 0 954n 0 954.1n {vdd} 960n {vdd} 960.1n 0
+ 1014n 0 1014.1n {vdd} 1020n {vdd} 1020.1n 0 1026n 0 1026.1n {vdd} 1032n {vdd} 1032.1n 0
+ 1038n 0 1038.1n {vdd} 1044n {vdd} 1044.1n 0 1050n 0 1050.1n {vdd} 1056n {vdd} 1056.1n 0
+ 1104n 0 1104.1n {vdd} 1146n {vdd} 1146.1n 0 1152n 0 1152.1n {vdd} 1158n {vdd} 1158.1n 0
+ 1164n 0 1164.1n {vdd} 1170n {vdd} 1170.1n 0 1176n 0 1176.1n {vdd} 1182n {vdd} 1182.1n 0
+ 1188n 0 1188.1n {vdd} 1218n {vdd} 1218.1n 0 1224n 0 1224.1n {vdd} 1230n {vdd} 1230.1n 0
+ 1236n 0 1236.1n {vdd} 1242n {vdd} 1242.1n 0 1248n 0 1248.1n {vdd} 1254n {vdd} 1254.1n 0
+ 1260n 0 1260.1n {vdd} 1278n {vdd} 1278.1n 0 1284n 0 1284.1n {vdd} 1290n {vdd} 1290.1n 0
+ 1296n 0 1296.1n {vdd} 1302n {vdd} 1302.1n 0 1308n 0 1308.1n {vdd} 1314n {vdd} 1314.1n 0
+ 1320n 0 1320.1n {vdd} 1326n {vdd} 1326.1n 0 1332n 0 1332.1n {vdd} 1338n {vdd} 1338.1n 0
+ 1344n 0 1344.1n {vdd} 1350n {vdd} 1350.1n 0 1356n 0 1356.1n {vdd} 1362n {vdd} 1362.1n 0
+ 1440n 0 1440.1n {vdd})
VSA2 sa2 0 PWL(0 {vdd} 18n {vdd} 18.1n 0 24n 0 24.1n {vdd} 30n {vdd} 30.1n 0
+ 36n 0 36.1n {vdd} 66n {vdd} 66.1n 0 72n 0 72.1n {vdd} 78n {vdd} 78.1n 0
+ 84n 0 84.1n {vdd} 114n {vdd} 114.1n 0 120n 0 120.1n {vdd} 126n {vdd} 126.1n 0
+ 132n 0 132.1n {vdd} 162n {vdd} 162.1n 0 168n 0 168.1n {vdd} 174n {vdd} 174.1n 0
+ 180n 0 180.1n {vdd} 186n {vdd} 186.1n 0 192n 0 192.1n {vdd} 198n {vdd} 198.1n 0
+ 204n 0 204.1n {vdd} 234n {vdd} 234.1n 0 240n 0 240.1n {vdd} 246n {vdd} 246.1n 0
+ 252n 0 252.1n {vdd} 282n {vdd} 282.1n 0 288n 0 288.1n {vdd} 294n {vdd} 294.1n 0
+ 300n 0 300.1n {vdd} 330n {vdd} 330.1n 0 336n 0 336.1n {vdd} 342n {vdd} 342.1n 0
+ 366n 0 366.1n {vdd} 372n {vdd} 372.1n 0 378n 0 378.1n {vdd} 384n {vdd} 384.1n 0
+ 414n 0 414.1n {vdd} 420n {vdd} 420.1n 0 426n 0 426.1n {vdd} 432n {vdd} 432.1n 0
+ 462n 0 462.1n {vdd} 468n {vdd} 468.1n 0 474n 0 474.1n {vdd} 480n {vdd} 480.1n 0
+ 510n 0 510.1n {vdd} 516n {vdd} 516.1n 0 522n 0 522.1n {vdd} 528n {vdd} 528.1n 0
+ 558n 0 558.1n {vdd} 564n {vdd} 564.1n 0 570n 0 570.1n {vdd} 576n {vdd} 576.1n 0
+ 606n 0 606.1n {vdd} 612n {vdd} 612.1n 0 618n 0 618.1n {vdd} 624n {vdd} 624.1n 0
+ 648n 0 648.1n {vdd} 666n {vdd} 666.1n 0 672n 0 672.1n {vdd} 678n {vdd} 678.1n 0
+ 684n 0 684.1n {vdd} 714n {vdd} 714.1n 0 720n 0 720.1n {vdd} 726n {vdd} 726.1n 0
+ 732n 0 732.1n {vdd} 762n {vdd} 762.1n 0 768n 0 768.1n {vdd} 774n {vdd} 774.1n 0
+ 780n 0 780.1n {vdd} 786n {vdd} 786.1n 0 792n 0 792.1n {vdd} 798n {vdd} 798.1n 0
+ 804n 0 804.1n {vdd} 834n {vdd} 834.1n 0 840n 0 840.1n {vdd} 846n {vdd} 846.1n 0
+ 852n 0 852.1n {vdd} 882n {vdd} 882.1n 0 888n 0 888.1n {vdd} 894n {vdd} 894.1n 0
+ 918n 0 918.1n {vdd} 924n {vdd} 924.1n 0 930n 0 930.1n {vdd} 936n {vdd} 936.1n 0
+ 966n 0 966.1n {vdd} 972n {vdd} 972.1n 0 978n 0 978.1n {vdd} 984n {vdd} 984.1n 0
+ 1014n 0 1014.1n {vdd} 1020n {vdd} 1020.1n 0 1026n 0 1026.1n {vdd} 1032n {vdd} 1032.1n 0
+ 1062n 0 1062.1n {vdd} 1068n {vdd} 1068.1n 0 1074n 0 1074.1n {vdd} 1080n {vdd} 1080.1n 0
+ 1104n 0 1104.1n {vdd} 1122n {vdd} 1122.1n 0 1128n 0 1128.1n {vdd} 1134n {vdd} 1134.1n 0
+ 1140n 0 1140.1n {vdd} 1170n {vdd} 1170.1n 0 1176n 0 1176.1n {vdd} 1182n {vdd} 1182.1n 0
+ 1188n 0 1188.1n {vdd} 1194n {vdd} 1194.1n 0 1200n 0 1200.1n {vdd} 1206n {vdd} 1206.1n 0
+ 1212n 0 1212.1n {vdd} 1242n {vdd} 1242.1n 0 1248n 0 1248.1n {vdd} 1254n {vdd} 1254.1n 0
+ 1278n 0 1278.1n {vdd} 1284n {vdd} 1284.1n 0 1290n 0 1290.1n {vdd} 1296n {vdd} 1296.1n 0
+ 1326n 0 1326.1n {vdd} 1332n {vdd} 1332.1n 0 1338n 0 1338.1n {vdd} 1344n {vdd} 1344.1n 0
+ 1368n 0 1368.1n {vdd} 1386n {vdd} 1386.1n 0 1392n 0 1392.1n {vdd} 1398n {vdd} 1398.1n 0
+ 1404n 0 1404.1n {vdd} 1410n {vdd} 1410.1n 0 1416n 0 1416.1n {vdd} 1422n {vdd} 1422.1n 0
+ 1440n 0 1440.1n {vdd})
VSA3 sa3 0 PWL(0 {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 30n {vdd} 30.1n 0
+ 36n 0 36.1n {vdd} 54n {vdd} 54.1n 0 60n 0 60.1n {vdd} 78n {vdd} 78.1n 0
+ 84n 0 84.1n {vdd} 102n {vdd} 102.1n 0 108n 0 108.1n {vdd} 126n {vdd} 126.1n 0
+ 132n 0 132.1n {vdd} 150n {vdd} 150.1n 0 156n 0 156.1n {vdd} 174n {vdd} 174.1n 0
+ 186n 0 186.1n {vdd} 192n {vdd} 192.1n 0 210n 0 210.1n {vdd} 216n {vdd} 216.1n 0
+ 234n 0 234.1n {vdd} 240n {vdd} 240.1n 0 258n 0 258.1n {vdd} 264n {vdd} 264.1n 0
+ 282n 0 282.1n {vdd} 288n {vdd} 288.1n 0 306n 0 306.1n {vdd} 312n {vdd} 312.1n 0
+ 330n 0 330.1n {vdd} 336n {vdd} 336.1n 0 348n 0 348.1n {vdd} 354n {vdd} 354.1n 0
+ 360n 0 360.1n {vdd} 378n {vdd} 378.1n 0 384n 0 384.1n {vdd} 402n {vdd} 402.1n 0
+ 408n 0 408.1n {vdd} 426n {vdd} 426.1n 0 432n 0 432.1n {vdd} 450n {vdd} 450.1n 0
+ 456n 0 456.1n {vdd} 474n {vdd} 474.1n 0 480n 0 480.1n {vdd} 498n {vdd} 498.1n 0
+ 510n 0 510.1n {vdd} 516n {vdd} 516.1n 0 534n 0 534.1n {vdd} 540n {vdd} 540.1n 0
+ 558n 0 558.1n {vdd} 564n {vdd} 564.1n 0 582n 0 582.1n {vdd} 588n {vdd} 588.1n 0
+ 606n 0 606.1n {vdd} 612n {vdd} 612.1n 0 630n 0 630.1n {vdd} 636n {vdd} 636.1n 0
+ 648n 0 648.1n {vdd} 654n {vdd} 654.1n 0 660n 0 660.1n {vdd} 678n {vdd} 678.1n 0
+ 684n 0 684.1n {vdd} 702n {vdd} 702.1n 0 708n 0 708.1n {vdd} 726n {vdd} 726.1n 0
+ 732n 0 732.1n {vdd} 750n {vdd} 750.1n 0 756n 0 756.1n {vdd} 774n {vdd} 774.1n 0
+ 786n 0 786.1n {vdd} 792n {vdd} 792.1n 0 810n 0 810.1n {vdd} 816n {vdd} 816.1n 0
+ 834n 0 834.1n {vdd} 840n {vdd} 840.1n 0 858n 0 858.1n {vdd} 864n {vdd} 864.1n 0
+ 882n 0 882.1n {vdd} 888n {vdd} 888.1n 0 900n 0 900.1n {vdd} 906n {vdd} 906.1n 0
+ 912n 0 912.1n {vdd} 930n {vdd} 930.1n 0 936n 0 936.1n {vdd} 954n {vdd} 954.1n 0
+ 960n 0 960.1n {vdd} 978n {vdd} 978.1n 0 984n 0 984.1n {vdd} 1002n {vdd} 1002.1n 0
+ 1014n 0 1014.1n {vdd} 1020n {vdd} 1020.1n 0 1038n 0 1038.1n {vdd} 1044n {vdd} 1044.1n 0
+ 1062n 0 1062.1n {vdd} 1068n {vdd} 1068.1n 0 1086n 0 1086.1n {vdd} 1092n {vdd} 1092.1n 0
+ 1104n 0 1104.1n {vdd} 1110n {vdd} 1110.1n 0 1116n 0 1116.1n {vdd} 1134n {vdd} 1134.1n 0
+ 1140n 0 1140.1n {vdd} 1158n {vdd} 1158.1n 0 1164n 0 1164.1n {vdd} 1182n {vdd} 1182.1n 0
+ 1194n 0 1194.1n {vdd} 1200n {vdd} 1200.1n 0 1218n 0 1218.1n {vdd} 1224n {vdd} 1224.1n 0
+ 1242n 0 1242.1n {vdd} 1248n {vdd} 1248.1n 0 1260n 0 1260.1n {vdd} 1266n {vdd} 1266.1n 0
+ 1272n 0 1272.1n {vdd} 1290n {vdd} 1290.1n 0 1296n 0 1296.1n {vdd} 1314n {vdd} 1314.1n 0
+ 1326n 0 1326.1n {vdd} 1332n {vdd} 1332.1n 0 1350n 0 1350.1n {vdd} 1356n {vdd} 1356.1n 0
+ 1368n 0 1368.1n {vdd} 1374n {vdd} 1374.1n 0 1380n 0 1380.1n {vdd} 1398n {vdd} 1398.1n 0
+ 1410n 0 1410.1n {vdd} 1416n {vdd} 1416.1n 0 1428n 0 1428.1n {vdd} 1434n {vdd} 1434.1n 0
+ 1440n 0 1440.1n {vdd})
VSB0 sb0 0 PWL(0 {vdd})
VSB1 sb1 0 PWL(0 {vdd})
VSB2 sb2 0 PWL(0 {vdd})
VSB3 sb3 0 PWL(0 {vdd})
VSSUB ssub 0 PWL(0 0 6n 0 6.1n {vdd} 12n {vdd} 12.1n 0 18n 0 18.1n {vdd}
+ 24n {vdd} 24.1n 0 30n 0 30.1n {vdd} 36n {vdd} 36.1n 0 42n 0 42.1n {vdd}
+ 48n {vdd} 48.1n 0 54n 0 54.1n {vdd} 60n {vdd} 60.1n 0 66n 0 66.1n {vdd}
+ 72n {vdd} 72.1n 0 78n 0 78.1n {vdd} 84n {vdd} 84.1n 0 90n 0 90.1n {vdd}
+ 96n {vdd} 96.1n 0 102n 0 102.1n {vdd} 108n {vdd} 108.1n 0 114n 0 114.1n {vdd}
+ 120n {vdd} 120.1n 0 126n 0 126.1n {vdd} 132n {vdd} 132.1n 0 138n 0 138.1n {vdd}
+ 144n {vdd} 144.1n 0 150n 0 150.1n {vdd} 156n {vdd} 156.1n 0 162n 0 162.1n {vdd}
+ 168n {vdd} 168.1n 0 174n 0 174.1n {vdd} 180n {vdd} 180.1n 0 186n 0 186.1n {vdd}
+ 192n {vdd} 192.1n 0 198n 0 198.1n {vdd} 204n {vdd} 204.1n 0 210n 0 210.1n {vdd}
+ 216n {vdd} 216.1n 0 222n 0 222.1n {vdd} 228n {vdd} 228.1n 0 234n 0 234.1n {vdd}
+ 240n {vdd} 240.1n 0 246n 0 246.1n {vdd} 252n {vdd} 252.1n 0 258n 0 258.1n {vdd}
+ 264n {vdd} 264.1n 0 270n 0 270.1n {vdd} 276n {vdd} 276.1n 0 282n 0 282.1n {vdd}
+ 288n {vdd} 288.1n 0 294n 0 294.1n {vdd} 300n {vdd} 300.1n 0 306n 0 306.1n {vdd}
+ 312n {vdd} 312.1n 0 318n 0 318.1n {vdd} 324n {vdd} 324.1n 0 330n 0 330.1n {vdd}
+ 336n {vdd} 336.1n 0 342n 0 342.1n {vdd} 348n {vdd} 348.1n 0 354n 0 354.1n {vdd}
+ 360n {vdd} 360.1n 0 366n 0 366.1n {vdd} 372n {vdd} 372.1n 0 378n 0 378.1n {vdd}
+ 384n {vdd} 384.1n 0 390n 0 390.1n {vdd} 396n {vdd} 396.1n 0 402n 0 402.1n {vdd}
+ 408n {vdd} 408.1n 0 414n 0 414.1n {vdd} 420n {vdd} 420.1n 0 426n 0 426.1n {vdd}
+ 432n {vdd} 432.1n 0 438n 0 438.1n {vdd} 444n {vdd} 444.1n 0 450n 0 450.1n {vdd}
+ 456n {vdd} 456.1n 0 462n 0 462.1n {vdd} 468n {vdd} 468.1n 0 474n 0 474.1n {vdd}
+ 480n {vdd} 480.1n 0 486n 0 486.1n {vdd} 492n {vdd} 492.1n 0 498n 0 498.1n {vdd}
+ 504n {vdd} 504.1n 0 510n 0 510.1n {vdd} 516n {vdd} 516.1n 0 522n 0 522.1n {vdd}
+ 528n {vdd} 528.1n 0 534n 0 534.1n {vdd} 540n {vdd} 540.1n 0 546n 0 546.1n {vdd}
+ 552n {vdd} 552.1n 0 558n 0 558.1n {vdd} 564n {vdd} 564.1n 0 570n 0 570.1n {vdd}
+ 576n {vdd} 576.1n 0 582n 0 582.1n {vdd} 588n {vdd} 588.1n 0 594n 0 594.1n {vdd}
+ 600n {vdd} 600.1n 0 606n 0 606.1n {vdd} 612n {vdd} 612.1n 0 618n 0 618.1n {vdd}
+ 624n {vdd} 624.1n 0 630n 0 630.1n {vdd} 636n {vdd} 636.1n 0 642n 0 642.1n {vdd}
+ 648n {vdd} 648.1n 0 654n 0 654.1n {vdd} 660n {vdd} 660.1n 0 666n 0 666.1n {vdd}
+ 672n {vdd} 672.1n 0 678n 0 678.1n {vdd} 684n {vdd} 684.1n 0 690n 0 690.1n {vdd}
+ 696n {vdd} 696.1n 0 702n 0 702.1n {vdd} 708n {vdd} 708.1n 0 714n 0 714.1n {vdd}
+ 720n {vdd} 720.1n 0 726n 0 726.1n {vdd} 732n {vdd} 732.1n 0 738n 0 738.1n {vdd}
+ 744n {vdd} 744.1n 0 750n 0 750.1n {vdd} 756n {vdd} 756.1n 0 762n 0 762.1n {vdd}
+ 768n {vdd} 768.1n 0 774n 0 774.1n {vdd} 780n {vdd} 780.1n 0 786n 0 786.1n {vdd}
+ 792n {vdd} 792.1n 0 798n 0 798.1n {vdd} 804n {vdd} 804.1n 0 810n 0 810.1n {vdd}
+ 816n {vdd} 816.1n 0 822n 0 822.1n {vdd} 828n {vdd} 828.1n 0 834n 0 834.1n {vdd}
+ 840n {vdd} 840.1n 0 846n 0 846.1n {vdd} 852n {vdd} 852.1n 0 858n 0 858.1n {vdd}
+ 864n {vdd} 864.1n 0 870n 0 870.1n {vdd} 876n {vdd} 876.1n 0 882n 0 882.1n {vdd}
+ 888n {vdd} 888.1n 0 894n 0 894.1n {vdd} 900n {vdd} 900.1n 0 906n 0 906.1n {vdd}
+ 912n {vdd} 912.1n 0 918n 0 918.1n {vdd} 924n {vdd} 924.1n 0 930n 0 930.1n {vdd}
+ 936n {vdd} 936.1n 0 942n 0 942.1n {vdd} 948n {vdd} 948.1n 0 954n 0 954.1n {vdd}
+ 960n {vdd} 960.1n 0 966n 0 966.1n {vdd} 972n {vdd} 972.1n 0 978n 0 978.1n {vdd}
+ 984n {vdd} 984.1n 0 990n 0 990.1n {vdd} 996n {vdd} 996.1n 0 1002n 0 1002.1n {vdd}
+ 1008n {vdd} 1008.1n 0 1014n 0 1014.1n {vdd} 1020n {vdd} 1020.1n 0 1026n 0 1026.1n {vdd}
+ 1032n {vdd} 1032.1n 0 1038n 0 1038.1n {vdd} 1044n {vdd} 1044.1n 0 1050n 0 1050.1n {vdd}
+ 1056n {vdd} 1056.1n 0 1062n 0 1062.1n {vdd} 1068n {vdd} 1068.1n 0 1074n 0 1074.1n {vdd}
+ 1080n {vdd} 1080.1n 0 1086n 0 1086.1n {vdd} 1092n {vdd} 1092.1n 0 1098n 0 1098.1n {vdd}
+ 1104n {vdd} 1104.1n 0 1110n 0 1110.1n {vdd} 1116n {vdd} 1116.1n 0 1122n 0 1122.1n {vdd}
+ 1128n {vdd} 1128.1n 0 1134n 0 1134.1n {vdd} 1140n {vdd} 1140.1n 0 1146n 0 1146.1n {vdd}
+ 1152n {vdd} 1152.1n 0 1158n 0 1158.1n {vdd} 1164n {vdd} 1164.1n 0 1170n 0 1170.1n {vdd}
+ 1176n {vdd} 1176.1n 0 1182n 0 1182.1n {vdd} 1188n {vdd} 1188.1n 0 1194n 0 1194.1n {vdd}
+ 1200n {vdd} 1200.1n 0 1206n 0 1206.1n {vdd} 1212n {vdd} 1212.1n 0 1218n 0 1218.1n {vdd}
+ 1224n {vdd} 1224.1n 0 1230n 0 1230.1n {vdd} 1236n {vdd} 1236.1n 0 1242n 0 1242.1n {vdd}
+ 1248n {vdd} 1248.1n 0 1254n 0 1254.1n {vdd} 1260n {vdd} 1260.1n 0 1266n 0 1266.1n {vdd}
+ 1272n {vdd} 1272.1n 0 1278n 0 1278.1n {vdd} 1284n {vdd} 1284.1n 0 1290n 0 1290.1n {vdd}
+ 1296n {vdd} 1296.1n 0 1302n 0 1302.1n {vdd} 1308n {vdd} 1308.1n 0 1314n 0 1314.1n {vdd}
+ 1320n {vdd} 1320.1n 0 1326n 0 1326.1n {vdd} 1332n {vdd} 1332.1n 0 1338n 0 1338.1n {vdd}
+ 1344n {vdd} 1344.1n 0 1350n 0 1350.1n {vdd} 1356n {vdd} 1356.1n 0 1362n 0 1362.1n {vdd}
+ 1368n {vdd} 1368.1n 0 1374n 0 1374.1n {vdd} 1380n {vdd} 1380.1n 0 1386n 0 1386.1n {vdd}
+ 1392n {vdd} 1392.1n 0 1398n 0 1398.1n {vdd} 1404n {vdd} 1404.1n 0 1410n 0 1410.1n {vdd}
+ 1416n {vdd} 1416.1n 0 1422n 0 1422.1n {vdd} 1428n {vdd} 1428.1n 0 1434n 0 1434.1n {vdd}
+ 1440n {vdd} 1440.1n 0)
VSS vss 0 0

Vcell vdd_cell 0 {vdd}
Vdrive vdd_drive 0 {vdd}
XDA0 sa0 a0 vdd_drive vss inv_1_hv
XDA1 sa1 a1 vdd_drive vss inv_1_hv
XDA2 sa2 a2 vdd_drive vss inv_1_hv
XDA3 sa3 a3 vdd_drive vss inv_1_hv
XDB0 sb0 b0 vdd_drive vss inv_1_hv
XDB1 sb1 b1 vdd_drive vss inv_1_hv
XDB2 sb2 b2 vdd_drive vss inv_1_hv
XDB3 sb3 b3 vdd_drive vss inv_1_hv
XDSUB ssub sub vdd_drive vss inv_1_hv

* module rca4; synthesis ties 1'b1 to the HI of a tie_hv, whose LO is open
XSUB_BUFFER sub sub_buffered vdd_cell vss buf_4_hv
XXOR0 b0 sub_buffered operand0 operand_n0 vdd_cell vss xx2_hv
XXOR1 b1 sub_buffered operand1 operand_n1 vdd_cell vss xx2_hv
XXOR2 b2 sub_buffered operand2 operand_n2 vdd_cell vss xx2_hv
XXOR3 b3 sub_buffered operand3 operand_n3 vdd_cell vss xx2_hv
XADD0 a0 operand0 sub_buffered sum0 carry1 vdd_cell vss fa18_hv
XADD1 a1 operand1 carry1 sum1 carry2 vdd_cell vss fa18_hv
XADD2 a2 operand2 carry2 sum2 carry3 vdd_cell vss fa18_hv
XADD3 a3 operand3 carry3 sum3 carry4 vdd_cell vss fa18_hv
XSUM_RESTORE0 sum0 sum_n0 vdd_cell vss inv_1_hv
XSUM_RESTORE1 sum1 sum_n1 vdd_cell vss inv_1_hv
XSUM_RESTORE2 sum2 sum_n2 vdd_cell vss inv_1_hv
XSUM_RESTORE3 sum3 sum_n3 vdd_cell vss inv_1_hv
XSUM_DRIVER0 sum_n0 s0 vdd_cell vss inv_1_hv
XSUM_DRIVER1 sum_n1 s1 vdd_cell vss inv_1_hv
XSUM_DRIVER2 sum_n2 s2 vdd_cell vss inv_1_hv
XSUM_DRIVER3 sum_n3 s3 vdd_cell vss inv_1_hv
XRESTORE0 carry4 carry_n vdd_cell vss inv_1_hv
XCO_DRIVER carry_n co vdd_cell vss inv_4_hv
XINC0 a0 tie_hi inc0 inc_carry1 vdd_cell vss ha_1_hv
XINC1 a1 inc_carry1 inc1 inc_carry2 vdd_cell vss ha_1_hv
XINC2 a2 inc_carry2 inc2 inc_carry3 vdd_cell vss ha_1_hv
XINC3 a3 inc_carry3 inc3 inc_carry4 vdd_cell vss ha_1_hv
XINC_RESTORE0 inc_carry4 inc_carry_n vdd_cell vss inv_1_hv
XINC_RESTORE1 inc_carry_n inc_co vdd_cell vss inv_1_hv
XTIE tie_hi tie_lo_open vdd_cell vss tie_hv

* output ports, the sums of the lane of ha_1_hv at 10 fF
CLS0 s0 0 10f
CLS1 s1 0 10f
CLS2 s2 0 10f
CLS3 s3 0 10f
CLCO co 0 10f
CLINC0 inc0 0 10f
CLINC1 inc1 0 10f
CLINC2 inc2 0 10f
CLINC3 inc3 0 10f
CLINC_CO inc_co 0 10f

* routed wire capacitance of each net, lumped on the net
CWA0 a0 0 3.63169f
CWA1 a1 0 4.84524f
CWA2 a2 0 2.09711f
CWA3 a3 0 2.78232f
CWB0 b0 0 2.71854f
CWB1 b1 0 1.67838f
CWB2 b2 0 1.37192f
CWB3 b3 0 5.04048f
CWSUB sub 0 1.69768f
CWS0 s0 0 1.00219f
CWS1 s1 0 1.53103f
CWS2 s2 0 1.73346f
CWS3 s3 0 0.654928f
CWCO co 0 1.16169f
CWINC0 inc0 0 1.10285f
CWINC1 inc1 0 0.816767f
CWINC2 inc2 0 3.56839f
CWINC3 inc3 0 2.84671f
CWINC_CO inc_co 0 1.8172f
CWSUB_BUFFERED sub_buffered 0 6.05948f
CWOPERAND0 operand0 0 0.967405f
CWOPERAND1 operand1 0 0.609075f
CWOPERAND2 operand2 0 0.259964f
CWOPERAND3 operand3 0 2.83966f
CWSUM0 sum0 0 1.19619f
CWCARRY1 carry1 0 0.476631f
CWSUM1 sum1 0 0.611273f
CWCARRY2 carry2 0 2.56005f
CWSUM2 sum2 0 1.11887f
CWCARRY3 carry3 0 2.24352f
CWSUM3 sum3 0 0.625721f
CWCARRY4 carry4 0 0.337163f
CWSUM_N0 sum_n0 0 0.276616f
CWSUM_N1 sum_n1 0 0.175006f
CWSUM_N2 sum_n2 0 0.66154f
CWSUM_N3 sum_n3 0 2.47386f
CWCARRY_N carry_n 0 0.252251f
CWTIE_HI tie_hi 0 0.955595f
CWINC_CARRY1 inc_carry1 0 0.694509f
CWINC_CARRY2 inc_carry2 0 4.40685f
CWINC_CARRY3 inc_carry3 0 0.486001f
CWINC_CARRY4 inc_carry4 0 1.2891f
CWINC_CARRY_N inc_carry_n 0 0.674772f

* start at the first vector
.nodeset v(a0)=0 v(a1)=0 v(a2)=0 v(a3)=0 v(b0)=0 v(b1)=0
+ v(b2)=0 v(b3)=0 v(sub)={vdd} v(sub_buffered)={vdd} v(operand0)={vdd} v(operand_n0)=0
+ v(operand1)={vdd} v(operand_n1)=0 v(operand2)={vdd} v(operand_n2)=0 v(operand3)={vdd} v(operand_n3)=0
+ v(sum0)=0 v(carry1)={vdd} v(sum1)=0 v(carry2)={vdd} v(sum2)=0 v(carry3)={vdd}
+ v(sum3)=0 v(carry4)={vdd} v(sum_n0)={vdd} v(sum_n1)={vdd} v(sum_n2)={vdd} v(sum_n3)={vdd}
+ v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0 v(carry_n)=0 v(co)={vdd}
+ v(tie_hi)={vdd} v(inc0)={vdd} v(inc_carry1)=0 v(inc1)=0 v(inc_carry2)=0 v(inc2)=0
+ v(inc_carry3)=0 v(inc3)=0 v(inc_carry4)=0 v(inc_carry_n)={vdd} v(inc_co)=0

.options num_threads=1

* Steps of at most 100 ps.
.tran 10p 1446n 0 100p

* In batch mode ngspice runs the .tran again after the control block, so the block ends with quit.
.control
run
set wr_singlescale
set wr_vecnames
wrdata inc_block.txt v(a0) v(a1) v(a2) v(a3) v(b0) v(b1) v(b2) v(b3) v(sub) v(inc_carry1) v(inc_carry2) v(inc_carry3) v(inc_carry4) v(inc0) v(inc1) v(inc2) v(inc3) v(inc_co) v(vdd_cell)
quit
.endc
.end
