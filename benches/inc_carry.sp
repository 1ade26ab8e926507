Increment lane of four HA_1 with the first B tied high, as the rca4 block drives and loads it
* Written by python3 benches/inc_carry_deck.py benches/inc_carry.toml, from the vectors and copies of that description.

* complements of the inputs, inverted again by each copy's INV_1 drivers
VSA0 sa0 0 PWL(0 {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0
+ 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 210n {vdd} 210.1n 0
+ 220n 0 220.1n {vdd} 230n {vdd} 230.1n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0
+ 260n 0 260.1n {vdd} 270n {vdd} 270.1n 0 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0
+ 300n 0 300.1n {vdd} 430n {vdd} 430.1n 0 440n 0 440.1n {vdd} 450n {vdd} 450.1n 0
+ 460n 0 460.1n {vdd} 470n {vdd} 470.1n 0 480n 0 480.1n {vdd} 490n {vdd} 490.1n 0
+ 500n 0 500.1n {vdd} 510n {vdd} 510.1n 0 520n 0 520.1n {vdd} 530n {vdd} 530.1n 0
+ 540n 0 540.1n {vdd} 550n {vdd} 550.1n 0 560n 0 560.1n {vdd} 570n {vdd} 570.1n 0
+ 580n 0 580.1n {vdd} 690n {vdd} 690.1n 0 700n 0 700.1n {vdd} 710n {vdd} 710.1n 0
+ 720n 0 720.1n {vdd} 730n {vdd} 730.1n 0 740n 0 740.1n {vdd} 750n {vdd} 750.1n 0
+ 760n 0 760.1n {vdd} 770n {vdd} 770.1n 0 780n 0 780.1n {vdd} 790n {vdd} 790.1n 0
+ 800n 0 800.1n {vdd} 810n {vdd} 810.1n 0 820n 0 820.1n {vdd} 830n {vdd} 830.1n 0
+ 840n 0 840.1n {vdd} 930n {vdd} 930.1n 0 940n 0 940.1n {vdd} 950n {vdd} 950.1n 0
+ 960n 0 960.1n {vdd} 970n {vdd} 970.1n 0 980n 0 980.1n {vdd} 990n {vdd} 990.1n 0
+ 1000n 0 1000.1n {vdd} 1010n {vdd} 1010.1n 0 1020n 0 1020.1n {vdd} 1030n {vdd} 1030.1n 0
+ 1040n 0 1040.1n {vdd} 1050n {vdd} 1050.1n 0 1060n 0 1060.1n {vdd} 1070n {vdd} 1070.1n 0
+ 1080n 0 1080.1n {vdd} 1150n {vdd} 1150.1n 0 1160n 0 1160.1n {vdd} 1170n {vdd} 1170.1n 0
+ 1180n 0 1180.1n {vdd} 1190n {vdd} 1190.1n 0 1200n 0 1200.1n {vdd} 1210n {vdd} 1210.1n 0
+ 1220n 0 1220.1n {vdd} 1230n {vdd} 1230.1n 0 1240n 0 1240.1n {vdd} 1250n {vdd} 1250.1n 0
+ 1260n 0 1260.1n {vdd} 1270n {vdd} 1270.1n 0 1280n 0 1280.1n {vdd} 1290n {vdd} 1290.1n 0
+ 1300n 0 1300.1n {vdd} 1350n {vdd} 1350.1n 0 1360n 0 1360.1n {vdd} 1370n {vdd} 1370.1n 0
+ 1380n 0 1380.1n {vdd} 1390n {vdd} 1390.1n 0 1400n 0 1400.1n {vdd} 1410n {vdd} 1410.1n 0
+ 1420n 0 1420.1n {vdd} 1430n {vdd} 1430.1n 0 1440n 0 1440.1n {vdd} 1450n {vdd} 1450.1n 0
+ 1460n 0 1460.1n {vdd} 1470n {vdd} 1470.1n 0 1480n 0 1480.1n {vdd} 1490n {vdd} 1490.1n 0
+ 1500n 0 1500.1n {vdd} 1530n {vdd} 1530.1n 0 1540n 0 1540.1n {vdd} 1550n {vdd} 1550.1n 0
+ 1560n 0 1560.1n {vdd} 1570n {vdd} 1570.1n 0 1580n 0 1580.1n {vdd} 1590n {vdd} 1590.1n 0
+ 1600n 0 1600.1n {vdd} 1610n {vdd} 1610.1n 0 1620n 0 1620.1n {vdd} 1630n {vdd} 1630.1n 0
+ 1640n 0 1640.1n {vdd} 1650n {vdd} 1650.1n 0 1660n 0 1660.1n {vdd} 1670n {vdd} 1670.1n 0
+ 1680n 0 1680.1n {vdd} 1690n {vdd} 1690.1n 0 1700n 0 1700.1n {vdd} 1710n {vdd} 1710.1n 0
+ 1720n 0 1720.1n {vdd} 1730n {vdd} 1730.1n 0 1740n 0 1740.1n {vdd} 1750n {vdd} 1750.1n 0
+ 1760n 0 1760.1n {vdd} 1770n {vdd} 1770.1n 0 1780n 0 1780.1n {vdd} 1790n {vdd} 1790.1n 0
+ 1800n 0 1800.1n {vdd} 1810n {vdd} 1810.1n 0 1820n 0 1820.1n {vdd} 1830n {vdd} 1830.1n 0
+ 2400n 0 2400.1n {vdd})
VSA1 sa1 0 PWL(0 {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0
+ 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0
+ 140n 0 140.1n {vdd} 230n {vdd} 230.1n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0
+ 260n 0 260.1n {vdd} 270n {vdd} 270.1n 0 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0
+ 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0 360n 0 360.1n {vdd} 370n {vdd} 370.1n 0
+ 380n 0 380.1n {vdd} 390n {vdd} 390.1n 0 400n 0 400.1n {vdd} 410n {vdd} 410.1n 0
+ 420n 0 420.1n {vdd} 510n {vdd} 510.1n 0 520n 0 520.1n {vdd} 530n {vdd} 530.1n 0
+ 540n 0 540.1n {vdd} 550n {vdd} 550.1n 0 560n 0 560.1n {vdd} 570n {vdd} 570.1n 0
+ 580n 0 580.1n {vdd} 610n {vdd} 610.1n 0 620n 0 620.1n {vdd} 630n {vdd} 630.1n 0
+ 640n 0 640.1n {vdd} 650n {vdd} 650.1n 0 660n 0 660.1n {vdd} 670n {vdd} 670.1n 0
+ 680n 0 680.1n {vdd} 770n {vdd} 770.1n 0 780n 0 780.1n {vdd} 790n {vdd} 790.1n 0
+ 800n 0 800.1n {vdd} 810n {vdd} 810.1n 0 820n 0 820.1n {vdd} 830n {vdd} 830.1n 0
+ 840n 0 840.1n {vdd} 850n {vdd} 850.1n 0 860n 0 860.1n {vdd} 870n {vdd} 870.1n 0
+ 880n 0 880.1n {vdd} 890n {vdd} 890.1n 0 900n 0 900.1n {vdd} 910n {vdd} 910.1n 0
+ 920n 0 920.1n {vdd} 1010n {vdd} 1010.1n 0 1020n 0 1020.1n {vdd} 1030n {vdd} 1030.1n 0
+ 1040n 0 1040.1n {vdd} 1050n {vdd} 1050.1n 0 1060n 0 1060.1n {vdd} 1070n {vdd} 1070.1n 0
+ 1150n 0 1150.1n {vdd} 1160n {vdd} 1160.1n 0 1170n 0 1170.1n {vdd} 1180n {vdd} 1180.1n 0
+ 1190n 0 1190.1n {vdd} 1200n {vdd} 1200.1n 0 1210n 0 1210.1n {vdd} 1220n {vdd} 1220.1n 0
+ 1350n 0 1350.1n {vdd} 1360n {vdd} 1360.1n 0 1370n 0 1370.1n {vdd} 1380n {vdd} 1380.1n 0
+ 1390n 0 1390.1n {vdd} 1400n {vdd} 1400.1n 0 1410n 0 1410.1n {vdd} 1420n {vdd} 1420.1n 0
+ 1530n 0 1530.1n {vdd} 1540n {vdd} 1540.1n 0 1550n 0 1550.1n {vdd} 1560n {vdd} 1560.1n 0
+ 1570n 0 1570.1n {vdd} 1580n {vdd} 1580.1n 0 1590n 0 1590.1n {vdd} 1600n {vdd} 1600.1n 0
+ 1690n 0 1690.1n {vdd} 1700n {vdd} 1700.1n 0 1710n 0 1710.1n {vdd} 1720n {vdd} 1720.1n 0
+ 1730n 0 1730.1n {vdd} 1740n {vdd} 1740.1n 0 1750n 0 1750.1n {vdd} 1760n {vdd} 1760.1n 0
+ 1840n 0 1840.1n {vdd} 1910n {vdd} 1910.1n 0 1920n 0 1920.1n {vdd} 1930n {vdd} 1930.1n 0
+ 1940n 0 1940.1n {vdd} 1950n {vdd} 1950.1n 0 1960n 0 1960.1n {vdd} 1970n {vdd} 1970.1n 0
+ 1980n 0 1980.1n {vdd} 2030n {vdd} 2030.1n 0 2040n 0 2040.1n {vdd} 2050n {vdd} 2050.1n 0
+ 2060n 0 2060.1n {vdd} 2070n {vdd} 2070.1n 0 2080n 0 2080.1n {vdd} 2090n {vdd} 2090.1n 0
+ 2100n 0 2100.1n {vdd} 2130n {vdd} 2130.1n 0 2140n 0 2140.1n {vdd} 2150n {vdd} 2150.1n 0
+ 2160n 0 2160.1n {vdd} 2170n {vdd} 2170.1n 0 2180n 0 2180.1n {vdd} 2190n {vdd} 2190.1n 0
+ 2200n 0 2200.1n {vdd} 2210n {vdd} 2210.1n 0 2220n 0 2220.1n {vdd} 2230n {vdd} 2230.1n 0
+ 2240n 0 2240.1n {vdd} 2250n {vdd} 2250.1n 0 2260n 0 2260.1n {vdd} 2270n {vdd} 2270.1n 0
+ 2400n 0 2400.1n {vdd})
VSA2 sa2 0 PWL(0 {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0
+ 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0
+ 140n 0 140.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 210n {vdd} 210.1n 0
+ 220n 0 220.1n {vdd} 270n {vdd} 270.1n 0 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0
+ 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0 320n 0 320.1n {vdd} 330n {vdd} 330.1n 0
+ 340n 0 340.1n {vdd} 390n {vdd} 390.1n 0 400n 0 400.1n {vdd} 410n {vdd} 410.1n 0
+ 420n 0 420.1n {vdd} 470n {vdd} 470.1n 0 480n 0 480.1n {vdd} 490n {vdd} 490.1n 0
+ 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0 560n 0 560.1n {vdd} 570n {vdd} 570.1n 0
+ 610n 0 610.1n {vdd} 620n {vdd} 620.1n 0 630n 0 630.1n {vdd} 640n {vdd} 640.1n 0
+ 690n 0 690.1n {vdd} 700n {vdd} 700.1n 0 710n 0 710.1n {vdd} 720n {vdd} 720.1n 0
+ 770n 0 770.1n {vdd} 780n {vdd} 780.1n 0 790n 0 790.1n {vdd} 800n {vdd} 800.1n 0
+ 850n 0 850.1n {vdd} 860n {vdd} 860.1n 0 870n 0 870.1n {vdd} 880n {vdd} 880.1n 0
+ 930n 0 930.1n {vdd} 940n {vdd} 940.1n 0 950n 0 950.1n {vdd} 960n {vdd} 960.1n 0
+ 1010n 0 1010.1n {vdd} 1020n {vdd} 1020.1n 0 1030n 0 1030.1n {vdd} 1040n {vdd} 1040.1n 0
+ 1080n 0 1080.1n {vdd} 1110n {vdd} 1110.1n 0 1120n 0 1120.1n {vdd} 1130n {vdd} 1130.1n 0
+ 1140n 0 1140.1n {vdd} 1190n {vdd} 1190.1n 0 1200n 0 1200.1n {vdd} 1210n {vdd} 1210.1n 0
+ 1220n 0 1220.1n {vdd} 1270n {vdd} 1270.1n 0 1280n 0 1280.1n {vdd} 1290n {vdd} 1290.1n 0
+ 1300n 0 1300.1n {vdd} 1310n {vdd} 1310.1n 0 1320n 0 1320.1n {vdd} 1330n {vdd} 1330.1n 0
+ 1340n 0 1340.1n {vdd} 1390n {vdd} 1390.1n 0 1400n 0 1400.1n {vdd} 1410n {vdd} 1410.1n 0
+ 1420n 0 1420.1n {vdd} 1470n {vdd} 1470.1n 0 1480n 0 1480.1n {vdd} 1490n {vdd} 1490.1n 0
+ 1530n 0 1530.1n {vdd} 1540n {vdd} 1540.1n 0 1550n 0 1550.1n {vdd} 1560n {vdd} 1560.1n 0
+ 1610n 0 1610.1n {vdd} 1620n {vdd} 1620.1n 0 1630n 0 1630.1n {vdd} 1640n {vdd} 1640.1n 0
+ 1690n 0 1690.1n {vdd} 1700n {vdd} 1700.1n 0 1710n 0 1710.1n {vdd} 1720n {vdd} 1720.1n 0
+ 1770n 0 1770.1n {vdd} 1780n {vdd} 1780.1n 0 1790n 0 1790.1n {vdd} 1800n {vdd} 1800.1n 0
+ 1840n 0 1840.1n {vdd} 1870n {vdd} 1870.1n 0 1880n 0 1880.1n {vdd} 1890n {vdd} 1890.1n 0
+ 1900n 0 1900.1n {vdd} 1950n {vdd} 1950.1n 0 1960n 0 1960.1n {vdd} 1970n {vdd} 1970.1n 0
+ 1980n 0 1980.1n {vdd} 1990n {vdd} 1990.1n 0 2000n 0 2000.1n {vdd} 2010n {vdd} 2010.1n 0
+ 2020n 0 2020.1n {vdd} 2070n {vdd} 2070.1n 0 2080n 0 2080.1n {vdd} 2090n {vdd} 2090.1n 0
+ 2130n 0 2130.1n {vdd} 2140n {vdd} 2140.1n 0 2150n 0 2150.1n {vdd} 2160n {vdd} 2160.1n 0
+ 2210n 0 2210.1n {vdd} 2220n {vdd} 2220.1n 0 2230n 0 2230.1n {vdd} 2240n {vdd} 2240.1n 0
+ 2280n 0 2280.1n {vdd} 2310n {vdd} 2310.1n 0 2320n 0 2320.1n {vdd} 2330n {vdd} 2330.1n 0
+ 2340n 0 2340.1n {vdd} 2350n {vdd} 2350.1n 0 2360n 0 2360.1n {vdd} 2370n {vdd} 2370.1n 0
+ 2400n 0 2400.1n {vdd})
VSA3 sa3 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 50n {vdd} 50.1n 0
+ 60n 0 60.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 130n {vdd} 130.1n 0
+ 140n 0 140.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 210n {vdd} 210.1n 0
+ 220n 0 220.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd} 290n {vdd} 290.1n 0
+ 310n 0 310.1n {vdd} 320n {vdd} 320.1n 0 350n 0 350.1n {vdd} 360n {vdd} 360.1n 0
+ 390n 0 390.1n {vdd} 400n {vdd} 400.1n 0 430n 0 430.1n {vdd} 440n {vdd} 440.1n 0
+ 470n 0 470.1n {vdd} 480n {vdd} 480.1n 0 510n 0 510.1n {vdd} 520n {vdd} 520.1n 0
+ 550n 0 550.1n {vdd} 560n {vdd} 560.1n 0 580n 0 580.1n {vdd} 590n {vdd} 590.1n 0
+ 600n 0 600.1n {vdd} 630n {vdd} 630.1n 0 640n 0 640.1n {vdd} 670n {vdd} 670.1n 0
+ 680n 0 680.1n {vdd} 710n {vdd} 710.1n 0 720n 0 720.1n {vdd} 750n {vdd} 750.1n 0
+ 760n 0 760.1n {vdd} 790n {vdd} 790.1n 0 800n 0 800.1n {vdd} 830n {vdd} 830.1n 0
+ 850n 0 850.1n {vdd} 860n {vdd} 860.1n 0 890n 0 890.1n {vdd} 900n {vdd} 900.1n 0
+ 930n 0 930.1n {vdd} 940n {vdd} 940.1n 0 970n 0 970.1n {vdd} 980n {vdd} 980.1n 0
+ 1010n 0 1010.1n {vdd} 1020n {vdd} 1020.1n 0 1050n 0 1050.1n {vdd} 1060n {vdd} 1060.1n 0
+ 1080n 0 1080.1n {vdd} 1090n {vdd} 1090.1n 0 1100n 0 1100.1n {vdd} 1130n {vdd} 1130.1n 0
+ 1140n 0 1140.1n {vdd} 1170n {vdd} 1170.1n 0 1180n 0 1180.1n {vdd} 1210n {vdd} 1210.1n 0
+ 1220n 0 1220.1n {vdd} 1250n {vdd} 1250.1n 0 1260n 0 1260.1n {vdd} 1290n {vdd} 1290.1n 0
+ 1310n 0 1310.1n {vdd} 1320n {vdd} 1320.1n 0 1350n 0 1350.1n {vdd} 1360n {vdd} 1360.1n 0
+ 1390n 0 1390.1n {vdd} 1400n {vdd} 1400.1n 0 1430n 0 1430.1n {vdd} 1440n {vdd} 1440.1n 0
+ 1470n 0 1470.1n {vdd} 1480n {vdd} 1480.1n 0 1500n 0 1500.1n {vdd} 1510n {vdd} 1510.1n 0
+ 1520n 0 1520.1n {vdd} 1550n {vdd} 1550.1n 0 1560n 0 1560.1n {vdd} 1590n {vdd} 1590.1n 0
+ 1600n 0 1600.1n {vdd} 1630n {vdd} 1630.1n 0 1640n 0 1640.1n {vdd} 1670n {vdd} 1670.1n 0
+ 1690n 0 1690.1n {vdd} 1700n {vdd} 1700.1n 0 1730n 0 1730.1n {vdd} 1740n {vdd} 1740.1n 0
+ 1770n 0 1770.1n {vdd} 1780n {vdd} 1780.1n 0 1810n 0 1810.1n {vdd} 1820n {vdd} 1820.1n 0
+ 1840n 0 1840.1n {vdd} 1850n {vdd} 1850.1n 0 1860n 0 1860.1n {vdd} 1890n {vdd} 1890.1n 0
+ 1900n 0 1900.1n {vdd} 1930n {vdd} 1930.1n 0 1940n 0 1940.1n {vdd} 1970n {vdd} 1970.1n 0
+ 1990n 0 1990.1n {vdd} 2000n {vdd} 2000.1n 0 2030n 0 2030.1n {vdd} 2040n {vdd} 2040.1n 0
+ 2070n 0 2070.1n {vdd} 2080n {vdd} 2080.1n 0 2100n 0 2100.1n {vdd} 2110n {vdd} 2110.1n 0
+ 2120n 0 2120.1n {vdd} 2150n {vdd} 2150.1n 0 2160n 0 2160.1n {vdd} 2190n {vdd} 2190.1n 0
+ 2210n 0 2210.1n {vdd} 2220n {vdd} 2220.1n 0 2250n 0 2250.1n {vdd} 2260n {vdd} 2260.1n 0
+ 2280n 0 2280.1n {vdd} 2290n {vdd} 2290.1n 0 2300n 0 2300.1n {vdd} 2330n {vdd} 2330.1n 0
+ 2350n 0 2350.1n {vdd} 2360n {vdd} 2360.1n 0 2380n 0 2380.1n {vdd} 2390n {vdd} 2390.1n 0
+ 2400n 0 2400.1n {vdd})
VSS vss 0 0

* LO of the tie is left open, as in the block, where no input is tied low.
* No wiring is added between the cells. Each cell's own wiring is in its extracted netlist.

* The lane starts from node sets at the first vector, as rca4_carry does, so that the operating
* point does not rest on gmin stepping.

Vcell vdd_cell 0 {vdd}
Vdrive vdd_drive 0 {vdd}
XDA0 sa0 a0 vdd_drive vss inv_1_hv
XDA1 sa1 a1 vdd_drive vss inv_1_hv
XDA2 sa2 a2 vdd_drive vss inv_1_hv
XDA3 sa3 a3 vdd_drive vss inv_1_hv
XTIE hi lo vdd_cell vss tie_hv
XHA0 a0 hi s0 co0 vdd_cell vss ha_1_hv
CS0 s0 0 10f
XHA1 a1 co0 s1 co1 vdd_cell vss ha_1_hv
CS1 s1 0 10f
XHA2 a2 co1 s2 co2 vdd_cell vss ha_1_hv
CS2 s2 0 10f
XHA3 a3 co2 s3 co3 vdd_cell vss ha_1_hv
CS3 s3 0 10f
XOUTA co3 cout_n vdd_cell vss inv_1_hv
XOUTB cout_n cout vdd_cell vss inv_1_hv
CCOUT cout 0 10f

* start at the first vector
.nodeset v(a0)=0 v(a1)=0 v(a2)=0 v(a3)=0 v(co0)=0 v(co1)=0
+ v(co2)=0 v(co3)=0 v(s0)={vdd} v(s1)=0 v(s2)=0 v(s3)=0
+ v(cout)=0 v(hi)={vdd} v(lo)=0 v(cout_n)={vdd}

.options num_threads=1

* Steps of at most 50 ps, as in the swing benches.
.tran 10p 2410n 0 50p

* In batch mode ngspice runs the .tran again after the control block, so the block ends with quit.
.control
run
set wr_singlescale
set wr_vecnames
wrdata inc_carry.txt v(a0) v(a1) v(a2) v(a3) v(co0) v(co1) v(co2) v(co3) v(s0) v(s1) v(s2) v(s3) v(cout) v(hi) v(lo) v(vdd_cell)
quit
.endc
.end
