Increment lane of rca4 in the whole block, ports behind INV_1, routed wire, every sum at its max_capacitance
* Written by python3 benches/inc_block_deck.py benches/inc_block_max.toml, from the vectors of that description,
* block/rca4/rca4.v, benches/rca4_wire.toml and cells/max_capacitance.toml.

* complements of the block's input ports, inverted again by each port's INV_1 driver
VSA0 sa0 0 PWL(0 {vdd} 120n {vdd} 120.1n 0 128n 0 128.1n {vdd} 136n {vdd} 136.1n 0
+ 144n 0 144.1n {vdd} 152n {vdd} 152.1n 0 160n 0 160.1n {vdd} 168n {vdd} 168.1n 0
+ 176n 0 176.1n {vdd} 184n {vdd} 184.1n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0
+ 208n 0 208.1n {vdd} 216n {vdd} 216.1n 0 224n 0 224.1n {vdd} 232n {vdd} 232.1n 0
+ 240n 0 240.1n {vdd} 344n {vdd} 344.1n 0 352n 0 352.1n {vdd} 360n {vdd} 360.1n 0
+ 368n 0 368.1n {vdd} 376n {vdd} 376.1n 0 384n 0 384.1n {vdd} 392n {vdd} 392.1n 0
+ 400n 0 400.1n {vdd} 408n {vdd} 408.1n 0 416n 0 416.1n {vdd} 424n {vdd} 424.1n 0
+ 432n 0 432.1n {vdd} 440n {vdd} 440.1n 0 448n 0 448.1n {vdd} 456n {vdd} 456.1n 0
+ 464n 0 464.1n {vdd} 552n {vdd} 552.1n 0 560n 0 560.1n {vdd} 568n {vdd} 568.1n 0
+ 576n 0 576.1n {vdd} 584n {vdd} 584.1n 0 592n 0 592.1n {vdd} 600n {vdd} 600.1n 0
+ 608n 0 608.1n {vdd} 616n {vdd} 616.1n 0 624n 0 624.1n {vdd} 632n {vdd} 632.1n 0
+ 640n 0 640.1n {vdd} 648n {vdd} 648.1n 0 656n 0 656.1n {vdd} 664n {vdd} 664.1n 0
+ 672n 0 672.1n {vdd} 744n {vdd} 744.1n 0 752n 0 752.1n {vdd} 760n {vdd} 760.1n 0
+ 768n 0 768.1n {vdd} 776n {vdd} 776.1n 0 784n 0 784.1n {vdd} 792n {vdd} 792.1n 0
+ 800n 0 800.1n {vdd} 808n {vdd} 808.1n 0 816n 0 816.1n {vdd} 824n {vdd} 824.1n 0
+ 832n 0 832.1n {vdd} 840n {vdd} 840.1n 0 848n 0 848.1n {vdd} 856n {vdd} 856.1n 0
+ 864n 0 864.1n {vdd} 920n {vdd} 920.1n 0 928n 0 928.1n {vdd} 936n {vdd} 936.1n 0
+ 944n 0 944.1n {vdd} 952n {vdd} 952.1n 0 960n 0 960.1n {vdd} 968n {vdd} 968.1n 0
+ 976n 0 976.1n {vdd} 984n {vdd} 984.1n 0 992n 0 992.1n {vdd} 1000n {vdd} 1000.1n 0
+ 1008n 0 1008.1n {vdd} 1016n {vdd} 1016.1n 0 1024n 0 1024.1n {vdd} 1032n {vdd} 1032.1n 0
+ 1040n 0 1040.1n {vdd} 1080n {vdd} 1080.1n 0 1088n 0 1088.1n {vdd} 1096n {vdd} 1096.1n 0
+ 1104n 0 1104.1n {vdd} 1112n {vdd} 1112.1n 0 1120n 0 1120.1n {vdd} 1128n {vdd} 1128.1n 0
+ 1136n 0 1136.1n {vdd} 1144n {vdd} 1144.1n 0 1152n 0 1152.1n {vdd} 1160n {vdd} 1160.1n 0
+ 1168n 0 1168.1n {vdd} 1176n {vdd} 1176.1n 0 1184n 0 1184.1n {vdd} 1192n {vdd} 1192.1n 0
+ 1200n 0 1200.1n {vdd} 1224n {vdd} 1224.1n 0 1232n 0 1232.1n {vdd} 1240n {vdd} 1240.1n 0
+ 1248n 0 1248.1n {vdd} 1256n {vdd} 1256.1n 0 1264n 0 1264.1n {vdd} 1272n {vdd} 1272.1n 0
+ 1280n 0 1280.1n {vdd} 1288n {vdd} 1288.1n 0 1296n 0 1296.1n {vdd} 1304n {vdd} 1304.1n 0
+ 1312n 0 1312.1n {vdd} 1320n {vdd} 1320.1n 0 1328n 0 1328.1n {vdd} 1336n {vdd} 1336.1n 0
+ 1344n 0 1344.1n {vdd} 1352n {vdd} 1352.1n 0 1360n 0 1360.1n {vdd} 1368n {vdd} 1368.1n 0
+ 1376n 0 1376.1n {vdd} 1384n {vdd} 1384.1n 0 1392n 0 1392.1n {vdd} 1400n {vdd} 1400.1n 0
+ 1408n 0 1408.1n {vdd} 1416n {vdd} 1416.1n 0 1424n 0 1424.1n {vdd} 1432n {vdd} 1432.1n 0
+ 1440n 0 1440.1n {vdd} 1448n {vdd} 1448.1n 0 1456n 0 1456.1n {vdd} 1464n {vdd} 1464.1n 0
+ 1920n 0 1920.1n {vdd})
VSA1 sa1 0 PWL(0 {vdd} 56n {vdd} 56.1n 0 64n 0 64.1n {vdd} 72n {vdd} 72.1n 0
+ 80n 0 80.1n {vdd} 88n {vdd} 88.1n 0 96n 0 96.1n {vdd} 104n {vdd} 104.1n 0
+ 112n 0 112.1n {vdd} 184n {vdd} 184.1n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0
+ 208n 0 208.1n {vdd} 216n {vdd} 216.1n 0 224n 0 224.1n {vdd} 232n {vdd} 232.1n 0
+ 240n 0 240.1n {vdd} 280n {vdd} 280.1n 0 288n 0 288.1n {vdd} 296n {vdd} 296.1n 0
+ 304n 0 304.1n {vdd} 312n {vdd} 312.1n 0 320n 0 320.1n {vdd} 328n {vdd} 328.1n 0
+ 336n 0 336.1n {vdd} 408n {vdd} 408.1n 0 416n 0 416.1n {vdd} 424n {vdd} 424.1n 0
+ 432n 0 432.1n {vdd} 440n {vdd} 440.1n 0 448n 0 448.1n {vdd} 456n {vdd} 456.1n 0
+ 464n 0 464.1n {vdd} 488n {vdd} 488.1n 0 496n 0 496.1n {vdd} 504n {vdd} 504.1n 0
+ 512n 0 512.1n {vdd} 520n {vdd} 520.1n 0 528n 0 528.1n {vdd} 536n {vdd} 536.1n 0
+ 544n 0 544.1n {vdd} 616n {vdd} 616.1n 0 624n 0 624.1n {vdd} 632n {vdd} 632.1n 0
+ 640n 0 640.1n {vdd} 648n {vdd} 648.1n 0 656n 0 656.1n {vdd} 664n {vdd} 664.1n 0
+ 672n 0 672.1n {vdd} 680n {vdd} 680.1n 0 688n 0 688.1n {vdd} 696n {vdd} 696.1n 0
+ 704n 0 704.1n {vdd} 712n {vdd} 712.1n 0 720n 0 720.1n {vdd} 728n {vdd} 728.1n 0
+ 736n 0 736.1n {vdd} 808n {vdd} 808.1n 0 816n 0 816.1n {vdd} 824n {vdd} 824.1n 0
+ 832n 0 832.1n {vdd} 840n {vdd} 840.1n 0 848n 0 848.1n {vdd} 856n {vdd} 856.1n 0
+ 920n 0 920.1n {vdd} 928n {vdd} 928.1n 0 936n 0 936.1n {vdd} 944n {vdd} 944.1n 0
+ 952n 0 952.1n {vdd} 960n {vdd} 960.1n 0 968n 0 968.1n {vdd} 976n {vdd} 976.1n 0
+ 1080n 0 1080.1n {vdd} 1088n {vdd} 1088.1n 0 1096n 0 1096.1n {vdd} 1104n {vdd} 1104.1n 0
+ 1112n 0 1112.1n {vdd} 1120n {vdd} 1120.1n 0 1128n 0 1128.1n {vdd} 1136n {vdd} 1136.1n 0
+ 1224n 0 1224.1n {vdd} 1232n {vdd} 1232.1n 0 1240n 0 1240.1n {vdd} 1248n {vdd} 1248.1n 0
+ 1256n 0 1256.1n {vdd} 1264n {vdd} 1264.1n 0 1272n 0 1272.1n {vdd} 1280n {vdd} 1280.1n 0
+ 1352n 0 1352.1n {vdd} 1360n {vdd} 1360.1n 0 1368n 0 1368.1n {vdd} 1376n {vdd} 1376.1n 0
+ 1384n 0 1384.1n {vdd} 1392n {vdd} 1392.1n 0 1400n 0 1400.1n {vdd} 1408n {vdd} 1408.1n 0
+ 1472n 0 1472.1n {vdd} 1528n {vdd} 1528.1n 0 1536n 0 1536.1n {vdd} 1544n {vdd} 1544.1n 0
+ 1552n 0 1552.1n {vdd} 1560n {vdd} 1560.1n 0 1568n 0 1568.1n {vdd} 1576n {vdd} 1576.1n 0
+ 1584n 0 1584.1n {vdd} 1624n {vdd} 1624.1n 0 1632n 0 1632.1n {vdd} 1640n {vdd} 1640.1n 0
+ 1648n 0 1648.1n {vdd} 1656n {vdd} 1656.1n 0 1664n 0 1664.1n {vdd} 1672n {vdd} 1672.1n 0
+ 1680n 0 1680.1n {vdd} 1704n {vdd} 1704.1n 0 1712n 0 1712.1n {vdd} 1720n {vdd} 1720.1n 0
+ 1728n 0 1728.1n {vdd} 1736n {vdd} 1736.1n 0 1744n 0 1744.1n {vdd} 1752n {vdd} 1752.1n 0
+ 1760n 0 1760.1n {vdd} 1768n {vdd} 1768.1n 0 1776n 0 1776.1n {vdd} 1784n {vdd} 1784.1n 0
+ 1792n 0 1792.1n {vdd} 1800n {vdd} 1800.1n 0 1808n 0 1808.1n {vdd} 1816n {vdd} 1816.1n 0
+ 1920n 0 1920.1n {vdd})
VSA2 sa2 0 PWL(0 {vdd} 24n {vdd} 24.1n 0 32n 0 32.1n {vdd} 40n {vdd} 40.1n 0
+ 48n 0 48.1n {vdd} 88n {vdd} 88.1n 0 96n 0 96.1n {vdd} 104n {vdd} 104.1n 0
+ 112n 0 112.1n {vdd} 152n {vdd} 152.1n 0 160n 0 160.1n {vdd} 168n {vdd} 168.1n 0
+ 176n 0 176.1n {vdd} 216n {vdd} 216.1n 0 224n 0 224.1n {vdd} 232n {vdd} 232.1n 0
+ 240n 0 240.1n {vdd} 248n {vdd} 248.1n 0 256n 0 256.1n {vdd} 264n {vdd} 264.1n 0
+ 272n 0 272.1n {vdd} 312n {vdd} 312.1n 0 320n 0 320.1n {vdd} 328n {vdd} 328.1n 0
+ 336n 0 336.1n {vdd} 376n {vdd} 376.1n 0 384n 0 384.1n {vdd} 392n {vdd} 392.1n 0
+ 400n 0 400.1n {vdd} 440n {vdd} 440.1n 0 448n 0 448.1n {vdd} 456n {vdd} 456.1n 0
+ 488n 0 488.1n {vdd} 496n {vdd} 496.1n 0 504n 0 504.1n {vdd} 512n {vdd} 512.1n 0
+ 552n 0 552.1n {vdd} 560n {vdd} 560.1n 0 568n 0 568.1n {vdd} 576n {vdd} 576.1n 0
+ 616n 0 616.1n {vdd} 624n {vdd} 624.1n 0 632n 0 632.1n {vdd} 640n {vdd} 640.1n 0
+ 680n 0 680.1n {vdd} 688n {vdd} 688.1n 0 696n 0 696.1n {vdd} 704n {vdd} 704.1n 0
+ 744n 0 744.1n {vdd} 752n {vdd} 752.1n 0 760n 0 760.1n {vdd} 768n {vdd} 768.1n 0
+ 808n 0 808.1n {vdd} 816n {vdd} 816.1n 0 824n 0 824.1n {vdd} 832n {vdd} 832.1n 0
+ 864n 0 864.1n {vdd} 888n {vdd} 888.1n 0 896n 0 896.1n {vdd} 904n {vdd} 904.1n 0
+ 912n 0 912.1n {vdd} 952n {vdd} 952.1n 0 960n 0 960.1n {vdd} 968n {vdd} 968.1n 0
+ 976n 0 976.1n {vdd} 1016n {vdd} 1016.1n 0 1024n 0 1024.1n {vdd} 1032n {vdd} 1032.1n 0
+ 1040n 0 1040.1n {vdd} 1048n {vdd} 1048.1n 0 1056n 0 1056.1n {vdd} 1064n {vdd} 1064.1n 0
+ 1072n 0 1072.1n {vdd} 1112n {vdd} 1112.1n 0 1120n 0 1120.1n {vdd} 1128n {vdd} 1128.1n 0
+ 1136n 0 1136.1n {vdd} 1176n {vdd} 1176.1n 0 1184n 0 1184.1n {vdd} 1192n {vdd} 1192.1n 0
+ 1224n 0 1224.1n {vdd} 1232n {vdd} 1232.1n 0 1240n 0 1240.1n {vdd} 1248n {vdd} 1248.1n 0
+ 1288n 0 1288.1n {vdd} 1296n {vdd} 1296.1n 0 1304n 0 1304.1n {vdd} 1312n {vdd} 1312.1n 0
+ 1352n 0 1352.1n {vdd} 1360n {vdd} 1360.1n 0 1368n 0 1368.1n {vdd} 1376n {vdd} 1376.1n 0
+ 1416n 0 1416.1n {vdd} 1424n {vdd} 1424.1n 0 1432n 0 1432.1n {vdd} 1440n {vdd} 1440.1n 0
+ 1472n 0 1472.1n {vdd} 1496n {vdd} 1496.1n 0 1504n 0 1504.1n {vdd} 1512n {vdd} 1512.1n 0
+ 1520n 0 1520.1n {vdd} 1560n {vdd} 1560.1n 0 1568n 0 1568.1n {vdd} 1576n {vdd} 1576.1n 0
+ 1584n 0 1584.1n {vdd} 1592n {vdd} 1592.1n 0 1600n 0 1600.1n {vdd} 1608n {vdd} 1608.1n 0
+ 1616n 0 1616.1n {vdd} 1656n {vdd} 1656.1n 0 1664n 0 1664.1n {vdd} 1672n {vdd} 1672.1n 0
+ 1704n 0 1704.1n {vdd} 1712n {vdd} 1712.1n 0 1720n 0 1720.1n {vdd} 1728n {vdd} 1728.1n 0
+ 1768n 0 1768.1n {vdd} 1776n {vdd} 1776.1n 0 1784n 0 1784.1n {vdd} 1792n {vdd} 1792.1n 0
+ 1824n 0 1824.1n {vdd} 1848n {vdd} 1848.1n 0 1856n 0 1856.1n {vdd} 1864n {vdd} 1864.1n 0
+ 1872n 0 1872.1n {vdd} 1880n {vdd} 1880.1n 0 1888n 0 1888.1n {vdd} 1896n {vdd} 1896.1n 0
+ 1920n 0 1920.1n {vdd})
VSA3 sa3 0 PWL(0 {vdd} 8n {vdd} 8.1n 0 16n 0 16.1n {vdd} 40n {vdd} 40.1n 0
+ 48n 0 48.1n {vdd} 72n {vdd} 72.1n 0 80n 0 80.1n {vdd} 104n {vdd} 104.1n 0
+ 112n 0 112.1n {vdd} 136n {vdd} 136.1n 0 144n 0 144.1n {vdd} 168n {vdd} 168.1n 0
+ 176n 0 176.1n {vdd} 200n {vdd} 200.1n 0 208n 0 208.1n {vdd} 232n {vdd} 232.1n 0
+ 248n 0 248.1n {vdd} 256n {vdd} 256.1n 0 280n 0 280.1n {vdd} 288n {vdd} 288.1n 0
+ 312n 0 312.1n {vdd} 320n {vdd} 320.1n 0 344n 0 344.1n {vdd} 352n {vdd} 352.1n 0
+ 376n 0 376.1n {vdd} 384n {vdd} 384.1n 0 408n 0 408.1n {vdd} 416n {vdd} 416.1n 0
+ 440n 0 440.1n {vdd} 448n {vdd} 448.1n 0 464n 0 464.1n {vdd} 472n {vdd} 472.1n 0
+ 480n 0 480.1n {vdd} 504n {vdd} 504.1n 0 512n 0 512.1n {vdd} 536n {vdd} 536.1n 0
+ 544n 0 544.1n {vdd} 568n {vdd} 568.1n 0 576n 0 576.1n {vdd} 600n {vdd} 600.1n 0
+ 608n 0 608.1n {vdd} 632n {vdd} 632.1n 0 640n 0 640.1n {vdd} 664n {vdd} 664.1n 0
+ 680n 0 680.1n {vdd} 688n {vdd} 688.1n 0 712n 0 712.1n {vdd} 720n {vdd} 720.1n 0
+ 744n 0 744.1n {vdd} 752n {vdd} 752.1n 0 776n 0 776.1n {vdd} 784n {vdd} 784.1n 0
+ 808n 0 808.1n {vdd} 816n {vdd} 816.1n 0 840n 0 840.1n {vdd} 848n {vdd} 848.1n 0
+ 864n 0 864.1n {vdd} 872n {vdd} 872.1n 0 880n 0 880.1n {vdd} 904n {vdd} 904.1n 0
+ 912n 0 912.1n {vdd} 936n {vdd} 936.1n 0 944n 0 944.1n {vdd} 968n {vdd} 968.1n 0
+ 976n 0 976.1n {vdd} 1000n {vdd} 1000.1n 0 1008n 0 1008.1n {vdd} 1032n {vdd} 1032.1n 0
+ 1048n 0 1048.1n {vdd} 1056n {vdd} 1056.1n 0 1080n 0 1080.1n {vdd} 1088n {vdd} 1088.1n 0
+ 1112n 0 1112.1n {vdd} 1120n {vdd} 1120.1n 0 1144n 0 1144.1n {vdd} 1152n {vdd} 1152.1n 0
+ 1176n 0 1176.1n {vdd} 1184n {vdd} 1184.1n 0 1200n 0 1200.1n {vdd} 1208n {vdd} 1208.1n 0
+ 1216n 0 1216.1n {vdd} 1240n {vdd} 1240.1n 0 1248n 0 1248.1n {vdd} 1272n {vdd} 1272.1n 0
+ 1280n 0 1280.1n {vdd} 1304n {vdd} 1304.1n 0 1312n 0 1312.1n {vdd} 1336n {vdd} 1336.1n 0
+ 1352n 0 1352.1n {vdd} 1360n {vdd} 1360.1n 0 1384n 0 1384.1n {vdd} 1392n {vdd} 1392.1n 0
+ 1416n 0 1416.1n {vdd} 1424n {vdd} 1424.1n 0 1448n 0 1448.1n {vdd} 1456n {vdd} 1456.1n 0
+ 1472n 0 1472.1n {vdd} 1480n {vdd} 1480.1n 0 1488n 0 1488.1n {vdd} 1512n {vdd} 1512.1n 0
+ 1520n 0 1520.1n {vdd} 1544n {vdd} 1544.1n 0 1552n 0 1552.1n {vdd} 1576n {vdd} 1576.1n 0
+ 1592n 0 1592.1n {vdd} 1600n {vdd} 1600.1n 0 1624n 0 1624.1n {vdd} 1632n {vdd} 1632.1n 0
+ 1656n 0 1656.1n {vdd} 1664n {vdd} 1664.1n 0 1680n 0 1680.1n {vdd} 1688n {vdd} 1688.1n 0
+ 1696n 0 1696.1n {vdd} 1720n {vdd} 1720.1n 0 1728n 0 1728.1n {vdd} 1752n {vdd} 1752.1n 0
+ 1768n 0 1768.1n {vdd} 1776n {vdd} 1776.1n 0 1800n 0 1800.1n {vdd} 1808n {vdd} 1808.1n 0
+ 1824n 0 1824.1n {vdd} 1832n {vdd} 1832.1n 0 1840n 0 1840.1n {vdd} 1864n {vdd} 1864.1n 0
+ 1880n 0 1880.1n {vdd} 1888n {vdd} 1888.1n 0 1904n 0 1904.1n {vdd} 1912n {vdd} 1912.1n 0
+ 1920n 0 1920.1n {vdd})
VSB0 sb0 0 PWL(0 {vdd})
VSB1 sb1 0 PWL(0 {vdd})
VSB2 sb2 0 PWL(0 {vdd})
VSB3 sb3 0 PWL(0 {vdd})
VSSUB ssub 0 PWL(0 0 8n 0 8.1n {vdd} 16n {vdd} 16.1n 0 24n 0 24.1n {vdd}
+ 32n {vdd} 32.1n 0 40n 0 40.1n {vdd} 48n {vdd} 48.1n 0 56n 0 56.1n {vdd}
+ 64n {vdd} 64.1n 0 72n 0 72.1n {vdd} 80n {vdd} 80.1n 0 88n 0 88.1n {vdd}
+ 96n {vdd} 96.1n 0 104n 0 104.1n {vdd} 112n {vdd} 112.1n 0 120n 0 120.1n {vdd}
+ 128n {vdd} 128.1n 0 136n 0 136.1n {vdd} 144n {vdd} 144.1n 0 152n 0 152.1n {vdd}
+ 160n {vdd} 160.1n 0 168n 0 168.1n {vdd} 176n {vdd} 176.1n 0 184n 0 184.1n {vdd}
+ 192n {vdd} 192.1n 0 200n 0 200.1n {vdd} 208n {vdd} 208.1n 0 216n 0 216.1n {vdd}
+ 224n {vdd} 224.1n 0 232n 0 232.1n {vdd} 240n {vdd} 240.1n 0 248n 0 248.1n {vdd}
+ 256n {vdd} 256.1n 0 264n 0 264.1n {vdd} 272n {vdd} 272.1n 0 280n 0 280.1n {vdd}
+ 288n {vdd} 288.1n 0 296n 0 296.1n {vdd} 304n {vdd} 304.1n 0 312n 0 312.1n {vdd}
+ 320n {vdd} 320.1n 0 328n 0 328.1n {vdd} 336n {vdd} 336.1n 0 344n 0 344.1n {vdd}
+ 352n {vdd} 352.1n 0 360n 0 360.1n {vdd} 368n {vdd} 368.1n 0 376n 0 376.1n {vdd}
+ 384n {vdd} 384.1n 0 392n 0 392.1n {vdd} 400n {vdd} 400.1n 0 408n 0 408.1n {vdd}
+ 416n {vdd} 416.1n 0 424n 0 424.1n {vdd} 432n {vdd} 432.1n 0 440n 0 440.1n {vdd}
+ 448n {vdd} 448.1n 0 456n 0 456.1n {vdd} 464n {vdd} 464.1n 0 472n 0 472.1n {vdd}
+ 480n {vdd} 480.1n 0 488n 0 488.1n {vdd} 496n {vdd} 496.1n 0 504n 0 504.1n {vdd}
+ 512n {vdd} 512.1n 0 520n 0 520.1n {vdd} 528n {vdd} 528.1n 0 536n 0 536.1n {vdd}
+ 544n {vdd} 544.1n 0 552n 0 552.1n {vdd} 560n {vdd} 560.1n 0 568n 0 568.1n {vdd}
+ 576n {vdd} 576.1n 0 584n 0 584.1n {vdd} 592n {vdd} 592.1n 0 600n 0 600.1n {vdd}
+ 608n {vdd} 608.1n 0 616n 0 616.1n {vdd} 624n {vdd} 624.1n 0 632n 0 632.1n {vdd}
+ 640n {vdd} 640.1n 0 648n 0 648.1n {vdd} 656n {vdd} 656.1n 0 664n 0 664.1n {vdd}
+ 672n {vdd} 672.1n 0 680n 0 680.1n {vdd} 688n {vdd} 688.1n 0 696n 0 696.1n {vdd}
+ 704n {vdd} 704.1n 0 712n 0 712.1n {vdd} 720n {vdd} 720.1n 0 728n 0 728.1n {vdd}
+ 736n {vdd} 736.1n 0 744n 0 744.1n {vdd} 752n {vdd} 752.1n 0 760n 0 760.1n {vdd}
+ 768n {vdd} 768.1n 0 776n 0 776.1n {vdd} 784n {vdd} 784.1n 0 792n 0 792.1n {vdd}
+ 800n {vdd} 800.1n 0 808n 0 808.1n {vdd} 816n {vdd} 816.1n 0 824n 0 824.1n {vdd}
+ 832n {vdd} 832.1n 0 840n 0 840.1n {vdd} 848n {vdd} 848.1n 0 856n 0 856.1n {vdd}
+ 864n {vdd} 864.1n 0 872n 0 872.1n {vdd} 880n {vdd} 880.1n 0 888n 0 888.1n {vdd}
+ 896n {vdd} 896.1n 0 904n 0 904.1n {vdd} 912n {vdd} 912.1n 0 920n 0 920.1n {vdd}
+ 928n {vdd} 928.1n 0 936n 0 936.1n {vdd} 944n {vdd} 944.1n 0 952n 0 952.1n {vdd}
+ 960n {vdd} 960.1n 0 968n 0 968.1n {vdd} 976n {vdd} 976.1n 0 984n 0 984.1n {vdd}
+ 992n {vdd} 992.1n 0 1000n 0 1000.1n {vdd} 1008n {vdd} 1008.1n 0 1016n 0 1016.1n {vdd}
+ 1024n {vdd} 1024.1n 0 1032n 0 1032.1n {vdd} 1040n {vdd} 1040.1n 0 1048n 0 1048.1n {vdd}
+ 1056n {vdd} 1056.1n 0 1064n 0 1064.1n {vdd} 1072n {vdd} 1072.1n 0 1080n 0 1080.1n {vdd}
+ 1088n {vdd} 1088.1n 0 1096n 0 1096.1n {vdd} 1104n {vdd} 1104.1n 0 1112n 0 1112.1n {vdd}
+ 1120n {vdd} 1120.1n 0 1128n 0 1128.1n {vdd} 1136n {vdd} 1136.1n 0 1144n 0 1144.1n {vdd}
+ 1152n {vdd} 1152.1n 0 1160n 0 1160.1n {vdd} 1168n {vdd} 1168.1n 0 1176n 0 1176.1n {vdd}
+ 1184n {vdd} 1184.1n 0 1192n 0 1192.1n {vdd} 1200n {vdd} 1200.1n 0 1208n 0 1208.1n {vdd}
+ 1216n {vdd} 1216.1n 0 1224n 0 1224.1n {vdd} 1232n {vdd} 1232.1n 0 1240n 0 1240.1n {vdd}
+ 1248n {vdd} 1248.1n 0 1256n 0 1256.1n {vdd} 1264n {vdd} 1264.1n 0 1272n 0 1272.1n {vdd}
+ 1280n {vdd} 1280.1n 0 1288n 0 1288.1n {vdd} 1296n {vdd} 1296.1n 0 1304n 0 1304.1n {vdd}
+ 1312n {vdd} 1312.1n 0 1320n 0 1320.1n {vdd} 1328n {vdd} 1328.1n 0 1336n 0 1336.1n {vdd}
+ 1344n {vdd} 1344.1n 0 1352n 0 1352.1n {vdd} 1360n {vdd} 1360.1n 0 1368n 0 1368.1n {vdd}
+ 1376n {vdd} 1376.1n 0 1384n 0 1384.1n {vdd} 1392n {vdd} 1392.1n 0 1400n 0 1400.1n {vdd}
+ 1408n {vdd} 1408.1n 0 1416n 0 1416.1n {vdd} 1424n {vdd} 1424.1n 0 1432n 0 1432.1n {vdd}
+ 1440n {vdd} 1440.1n 0 1448n 0 1448.1n {vdd} 1456n {vdd} 1456.1n 0 1464n 0 1464.1n {vdd}
+ 1472n {vdd} 1472.1n 0 1480n 0 1480.1n {vdd} 1488n {vdd} 1488.1n 0 1496n 0 1496.1n {vdd}
+ 1504n {vdd} 1504.1n 0 1512n 0 1512.1n {vdd} 1520n {vdd} 1520.1n 0 1528n 0 1528.1n {vdd}
+ 1536n {vdd} 1536.1n 0 1544n 0 1544.1n {vdd} 1552n {vdd} 1552.1n 0 1560n 0 1560.1n {vdd}
+ 1568n {vdd} 1568.1n 0 1576n 0 1576.1n {vdd} 1584n {vdd} 1584.1n 0 1592n 0 1592.1n {vdd}
+ 1600n {vdd} 1600.1n 0 1608n 0 1608.1n {vdd} 1616n {vdd} 1616.1n 0 1624n 0 1624.1n {vdd}
+ 1632n {vdd} 1632.1n 0 1640n 0 1640.1n {vdd} 1648n {vdd} 1648.1n 0 1656n 0 1656.1n {vdd}
+ 1664n {vdd} 1664.1n 0 1672n 0 1672.1n {vdd} 1680n {vdd} 1680.1n 0 1688n 0 1688.1n {vdd}
+ 1696n {vdd} 1696.1n 0 1704n 0 1704.1n {vdd} 1712n {vdd} 1712.1n 0 1720n 0 1720.1n {vdd}
+ 1728n {vdd} 1728.1n 0 1736n 0 1736.1n {vdd} 1744n {vdd} 1744.1n 0 1752n 0 1752.1n {vdd}
+ 1760n {vdd} 1760.1n 0 1768n 0 1768.1n {vdd} 1776n {vdd} 1776.1n 0 1784n 0 1784.1n {vdd}
+ 1792n {vdd} 1792.1n 0 1800n 0 1800.1n {vdd} 1808n {vdd} 1808.1n 0 1816n 0 1816.1n {vdd}
+ 1824n {vdd} 1824.1n 0 1832n 0 1832.1n {vdd} 1840n {vdd} 1840.1n 0 1848n 0 1848.1n {vdd}
+ 1856n {vdd} 1856.1n 0 1864n 0 1864.1n {vdd} 1872n {vdd} 1872.1n 0 1880n 0 1880.1n {vdd}
+ 1888n {vdd} 1888.1n 0 1896n 0 1896.1n {vdd} 1904n {vdd} 1904.1n 0 1912n 0 1912.1n {vdd}
+ 1920n {vdd} 1920.1n 0)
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

* output ports, the sums of the lane of ha_1_hv at ha_1_hv S's max_capacitance
CLS0 s0 0 10f
CLS1 s1 0 10f
CLS2 s2 0 10f
CLS3 s3 0 10f
CLCO co 0 10f
CLINC0 inc0 0 136f
CLINC1 inc1 0 136f
CLINC2 inc2 0 136f
CLINC3 inc3 0 136f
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
.tran 10p 1928n 0 100p

* In batch mode ngspice runs the .tran again after the control block, so the block ends with quit.
.control
run
set wr_singlescale
set wr_vecnames
wrdata inc_block_max.txt v(a0) v(a1) v(a2) v(a3) v(b0) v(b1) v(b2) v(b3) v(sub) v(inc_carry1) v(inc_carry2) v(inc_carry3) v(inc_carry4) v(inc0) v(inc1) v(inc2) v(inc3) v(inc_co) v(vdd_cell)
quit
.endc
.end
