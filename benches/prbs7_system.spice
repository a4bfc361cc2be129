* Written by python3 -m horlux.prbs: PRBS7 bursts of 127 bits at 1 Gb/s with 50 ps edges, first bits at 120 us, 120.4 us.
* IDATA rises from 0 to iavg in 5 us, holds it between bursts, and drives the photodiode between ilow1 and ihigh1 in burst 1, ilow2 and ihigh2 in burst 2.
* VPATTERN gives the same bits in volts for the eye.
IDATA 0 PDK pwl(0p 0 5000000p {iavg} 119999950p {iavg} 120000000p {ilow1} 120005950p {ilow1} 120006000p {ihigh1} 120006950p {ihigh1} 120007000p {ilow1} 120011950p {ilow1} 120012000p {ihigh1} 120013950p {ihigh1} 120014000p {ilow1} 120017950p {ilow1} 120018000p {ihigh1} 120018950p {ihigh1} 120019000p {ilow1} 120019950p {ilow1} 120020000p {ihigh1} 120020950p {ihigh1} 120021000p {ilow1} 120023950p {ilow1} 120024000p {ihigh1} 120027950p {ihigh1} 120028000p {ilow1} 120029950p {ilow1} 120030000p {ihigh1} 120030950p {ihigh1} 120031000p {ilow1} 120033950p {ilow1} 120034000p {ihigh1} 120034950p {ihigh1} 120035000p {ilow1} 120035950p {ilow1} 120036000p {ihigh1} 120037950p {ihigh1} 120038000p {ilow1} 120039950p {ilow1} 120040000p {ihigh1} 120042950p {ihigh1} 120043000p {ilow1} 120043950p {ilow1} 120044000p {ihigh1} 120044950p {ihigh1} 120045000p {ilow1} 120045950p {ilow1} 120046000p {ihigh1} 120046950p {ihigh1} 120047000p {ilow1} 120048950p {ilow1} 120049000p {ihigh1} 120053950p {ihigh1} 120054000p {ilow1} 120054950p {ilow1} 120055000p {ihigh1} 120055950p {ihigh1} 120056000p {ilow1} 120059950p {ilow1} 120060000p {ihigh1} 120062950p {ihigh1} 120063000p {ilow1} 120065950p {ilow1} 120066000p {ihigh1} 120066950p {ihigh1} 120067000p {ilow1} 120068950p {ilow1} 120069000p {ihigh1} 120069950p {ihigh1} 120070000p {ilow1} 120071950p {ilow1} 120072000p {ihigh1} 120073950p {ihigh1} 120074000p {ilow1} 120074950p {ilow1} 120075000p {ihigh1} 120076950p {ihigh1} 120077000p {ilow1} 120077950p {ilow1} 120078000p {ihigh1} 120078950p {ihigh1} 120079000p {ilow1} 120079950p {ilow1} 120080000p {ihigh1} 120081950p {ihigh1} 120082000p {ilow1} 120082950p {ilow1} 120083000p {ihigh1} 120086950p {ihigh1} 120087000p {ilow1} 120087950p {ilow1} 120088000p {ihigh1} 120089950p {ihigh1} 120090000p {ilow1} 120092950p {ilow1} 120093000p {ihigh1} 120094950p {ihigh1} 120095000p {ilow1} 120095950p {ilow1} 120096000p {ihigh1} 120096950p {ihigh1} 120097000p {ilow1} 120098950p {ilow1} 120099000p {ihigh1} 120099950p {ihigh1} 120100000p {ilow1} 120100950p {ilow1} 120101000p {ihigh1} 120103950p {ihigh1} 120104000p {ilow1} 120104950p {ilow1} 120105000p {ihigh1} 120107950p {ihigh1} 120108000p {ilow1} 120109950p {ilow1} 120110000p {ihigh1} 120111950p {ihigh1} 120112000p {ilow1} 120113950p {ilow1} 120114000p {ihigh1} 120114950p {ihigh1} 120115000p {ilow1} 120115950p {ilow1} 120116000p {ihigh1} 120116950p {ihigh1} 120117000p {ilow1} 120117950p {ilow1} 120118000p {ihigh1} 120118950p {ihigh1} 120119000p {ilow1} 120119950p {ilow1} 120120000p {ihigh1} 120126950p {ihigh1} 120127000p {iavg} 120399950p {iavg} 120400000p {ilow2} 120405950p {ilow2} 120406000p {ihigh2} 120406950p {ihigh2} 120407000p {ilow2} 120411950p {ilow2} 120412000p {ihigh2} 120413950p {ihigh2} 120414000p {ilow2} 120417950p {ilow2} 120418000p {ihigh2} 120418950p {ihigh2} 120419000p {ilow2} 120419950p {ilow2} 120420000p {ihigh2} 120420950p {ihigh2} 120421000p {ilow2} 120423950p {ilow2} 120424000p {ihigh2} 120427950p {ihigh2} 120428000p {ilow2} 120429950p {ilow2} 120430000p {ihigh2} 120430950p {ihigh2} 120431000p {ilow2} 120433950p {ilow2} 120434000p {ihigh2} 120434950p {ihigh2} 120435000p {ilow2} 120435950p {ilow2} 120436000p {ihigh2} 120437950p {ihigh2} 120438000p {ilow2} 120439950p {ilow2} 120440000p {ihigh2} 120442950p {ihigh2} 120443000p {ilow2} 120443950p {ilow2} 120444000p {ihigh2} 120444950p {ihigh2} 120445000p {ilow2} 120445950p {ilow2} 120446000p {ihigh2} 120446950p {ihigh2} 120447000p {ilow2} 120448950p {ilow2} 120449000p {ihigh2} 120453950p {ihigh2} 120454000p {ilow2} 120454950p {ilow2} 120455000p {ihigh2} 120455950p {ihigh2} 120456000p {ilow2} 120459950p {ilow2} 120460000p {ihigh2} 120462950p {ihigh2} 120463000p {ilow2} 120465950p {ilow2} 120466000p {ihigh2} 120466950p {ihigh2} 120467000p {ilow2} 120468950p {ilow2} 120469000p {ihigh2} 120469950p {ihigh2} 120470000p {ilow2} 120471950p {ilow2} 120472000p {ihigh2} 120473950p {ihigh2} 120474000p {ilow2} 120474950p {ilow2} 120475000p {ihigh2} 120476950p {ihigh2} 120477000p {ilow2} 120477950p {ilow2} 120478000p {ihigh2} 120478950p {ihigh2} 120479000p {ilow2} 120479950p {ilow2} 120480000p {ihigh2} 120481950p {ihigh2} 120482000p {ilow2} 120482950p {ilow2} 120483000p {ihigh2} 120486950p {ihigh2} 120487000p {ilow2} 120487950p {ilow2} 120488000p {ihigh2} 120489950p {ihigh2} 120490000p {ilow2} 120492950p {ilow2} 120493000p {ihigh2} 120494950p {ihigh2} 120495000p {ilow2} 120495950p {ilow2} 120496000p {ihigh2} 120496950p {ihigh2} 120497000p {ilow2} 120498950p {ilow2} 120499000p {ihigh2} 120499950p {ihigh2} 120500000p {ilow2} 120500950p {ilow2} 120501000p {ihigh2} 120503950p {ihigh2} 120504000p {ilow2} 120504950p {ilow2} 120505000p {ihigh2} 120507950p {ihigh2} 120508000p {ilow2} 120509950p {ilow2} 120510000p {ihigh2} 120511950p {ihigh2} 120512000p {ilow2} 120513950p {ilow2} 120514000p {ihigh2} 120514950p {ihigh2} 120515000p {ilow2} 120515950p {ilow2} 120516000p {ihigh2} 120516950p {ihigh2} 120517000p {ilow2} 120517950p {ilow2} 120518000p {ihigh2} 120518950p {ihigh2} 120519000p {ilow2} 120519950p {ilow2} 120520000p {ihigh2} 120526950p {ihigh2} 120527000p {iavg})
VPATTERN PATTERN 0 pwl(0p 0.5 119999950p 0.5 120000000p 0 120005950p 0 120006000p 1 120006950p 1 120007000p 0 120011950p 0 120012000p 1 120013950p 1 120014000p 0 120017950p 0 120018000p 1 120018950p 1 120019000p 0 120019950p 0 120020000p 1 120020950p 1 120021000p 0 120023950p 0 120024000p 1 120027950p 1 120028000p 0 120029950p 0 120030000p 1 120030950p 1 120031000p 0 120033950p 0 120034000p 1 120034950p 1 120035000p 0 120035950p 0 120036000p 1 120037950p 1 120038000p 0 120039950p 0 120040000p 1 120042950p 1 120043000p 0 120043950p 0 120044000p 1 120044950p 1 120045000p 0 120045950p 0 120046000p 1 120046950p 1 120047000p 0 120048950p 0 120049000p 1 120053950p 1 120054000p 0 120054950p 0 120055000p 1 120055950p 1 120056000p 0 120059950p 0 120060000p 1 120062950p 1 120063000p 0 120065950p 0 120066000p 1 120066950p 1 120067000p 0 120068950p 0 120069000p 1 120069950p 1 120070000p 0 120071950p 0 120072000p 1 120073950p 1 120074000p 0 120074950p 0 120075000p 1 120076950p 1 120077000p 0 120077950p 0 120078000p 1 120078950p 1 120079000p 0 120079950p 0 120080000p 1 120081950p 1 120082000p 0 120082950p 0 120083000p 1 120086950p 1 120087000p 0 120087950p 0 120088000p 1 120089950p 1 120090000p 0 120092950p 0 120093000p 1 120094950p 1 120095000p 0 120095950p 0 120096000p 1 120096950p 1 120097000p 0 120098950p 0 120099000p 1 120099950p 1 120100000p 0 120100950p 0 120101000p 1 120103950p 1 120104000p 0 120104950p 0 120105000p 1 120107950p 1 120108000p 0 120109950p 0 120110000p 1 120111950p 1 120112000p 0 120113950p 0 120114000p 1 120114950p 1 120115000p 0 120115950p 0 120116000p 1 120116950p 1 120117000p 0 120117950p 0 120118000p 1 120118950p 1 120119000p 0 120119950p 0 120120000p 1 120126950p 1 120127000p 0.5 120399950p 0.5 120400000p 0 120405950p 0 120406000p 1 120406950p 1 120407000p 0 120411950p 0 120412000p 1 120413950p 1 120414000p 0 120417950p 0 120418000p 1 120418950p 1 120419000p 0 120419950p 0 120420000p 1 120420950p 1 120421000p 0 120423950p 0 120424000p 1 120427950p 1 120428000p 0 120429950p 0 120430000p 1 120430950p 1 120431000p 0 120433950p 0 120434000p 1 120434950p 1 120435000p 0 120435950p 0 120436000p 1 120437950p 1 120438000p 0 120439950p 0 120440000p 1 120442950p 1 120443000p 0 120443950p 0 120444000p 1 120444950p 1 120445000p 0 120445950p 0 120446000p 1 120446950p 1 120447000p 0 120448950p 0 120449000p 1 120453950p 1 120454000p 0 120454950p 0 120455000p 1 120455950p 1 120456000p 0 120459950p 0 120460000p 1 120462950p 1 120463000p 0 120465950p 0 120466000p 1 120466950p 1 120467000p 0 120468950p 0 120469000p 1 120469950p 1 120470000p 0 120471950p 0 120472000p 1 120473950p 1 120474000p 0 120474950p 0 120475000p 1 120476950p 1 120477000p 0 120477950p 0 120478000p 1 120478950p 1 120479000p 0 120479950p 0 120480000p 1 120481950p 1 120482000p 0 120482950p 0 120483000p 1 120486950p 1 120487000p 0 120487950p 0 120488000p 1 120489950p 1 120490000p 0 120492950p 0 120493000p 1 120494950p 1 120495000p 0 120495950p 0 120496000p 1 120496950p 1 120497000p 0 120498950p 0 120499000p 1 120499950p 1 120500000p 0 120500950p 0 120501000p 1 120503950p 1 120504000p 0 120504950p 0 120505000p 1 120507950p 1 120508000p 0 120509950p 0 120510000p 1 120511950p 1 120512000p 0 120513950p 0 120514000p 1 120514950p 1 120515000p 0 120515950p 0 120516000p 1 120516950p 1 120517000p 0 120517950p 0 120518000p 1 120518950p 1 120519000p 0 120519950p 0 120520000p 1 120526950p 1 120527000p 0.5)
RPATTERN PATTERN 0 1meg
