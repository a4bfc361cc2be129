* Written by python3 -m horlux.prbs: PRBS7 bursts of 127 bits at 1 Gb/s with 50 ps edges, first bits at 120 us, 120.4 us.
* IDATA rises from 0 to iavg in 5 us, holds it between bursts, and drives the photodiode between ilow and ihigh.
* VPATTERN gives the same bits in volts for the eye.
IDATA 0 PDK pwl(0p 0 5000000p {iavg} 119999950p {iavg} 120000000p {ilow} 120005950p {ilow} 120006000p {ihigh} 120006950p {ihigh} 120007000p {ilow} 120011950p {ilow} 120012000p {ihigh} 120013950p {ihigh} 120014000p {ilow} 120017950p {ilow} 120018000p {ihigh} 120018950p {ihigh} 120019000p {ilow} 120019950p {ilow} 120020000p {ihigh} 120020950p {ihigh} 120021000p {ilow} 120023950p {ilow} 120024000p {ihigh} 120027950p {ihigh} 120028000p {ilow} 120029950p {ilow} 120030000p {ihigh} 120030950p {ihigh} 120031000p {ilow} 120033950p {ilow} 120034000p {ihigh} 120034950p {ihigh} 120035000p {ilow} 120035950p {ilow} 120036000p {ihigh} 120037950p {ihigh} 120038000p {ilow} 120039950p {ilow} 120040000p {ihigh} 120042950p {ihigh} 120043000p {ilow} 120043950p {ilow} 120044000p {ihigh} 120044950p {ihigh} 120045000p {ilow} 120045950p {ilow} 120046000p {ihigh} 120046950p {ihigh} 120047000p {ilow} 120048950p {ilow} 120049000p {ihigh} 120053950p {ihigh} 120054000p {ilow} 120054950p {ilow} 120055000p {ihigh} 120055950p {ihigh} 120056000p {ilow} 120059950p {ilow} 120060000p {ihigh} 120062950p {ihigh} 120063000p {ilow} 120065950p {ilow} 120066000p {ihigh} 120066950p {ihigh} 120067000p {ilow} 120068950p {ilow} 120069000p {ihigh} 120069950p {ihigh} 120070000p {ilow} 120071950p {ilow} 120072000p {ihigh} 120073950p {ihigh} 120074000p {ilow} 120074950p {ilow} 120075000p {ihigh} 120076950p {ihigh} 120077000p {ilow} 120077950p {ilow} 120078000p {ihigh} 120078950p {ihigh} 120079000p {ilow} 120079950p {ilow} 120080000p {ihigh} 120081950p {ihigh} 120082000p {ilow} 120082950p {ilow} 120083000p {ihigh} 120086950p {ihigh} 120087000p {ilow} 120087950p {ilow} 120088000p {ihigh} 120089950p {ihigh} 120090000p {ilow} 120092950p {ilow} 120093000p {ihigh} 120094950p {ihigh} 120095000p {ilow} 120095950p {ilow} 120096000p {ihigh} 120096950p {ihigh} 120097000p {ilow} 120098950p {ilow} 120099000p {ihigh} 120099950p {ihigh} 120100000p {ilow} 120100950p {ilow} 120101000p {ihigh} 120103950p {ihigh} 120104000p {ilow} 120104950p {ilow} 120105000p {ihigh} 120107950p {ihigh} 120108000p {ilow} 120109950p {ilow} 120110000p {ihigh} 120111950p {ihigh} 120112000p {ilow} 120113950p {ilow} 120114000p {ihigh} 120114950p {ihigh} 120115000p {ilow} 120115950p {ilow} 120116000p {ihigh} 120116950p {ihigh} 120117000p {ilow} 120117950p {ilow} 120118000p {ihigh} 120118950p {ihigh} 120119000p {ilow} 120119950p {ilow} 120120000p {ihigh} 120126950p {ihigh} 120127000p {iavg} 120399950p {iavg} 120400000p {ilow} 120405950p {ilow} 120406000p {ihigh} 120406950p {ihigh} 120407000p {ilow} 120411950p {ilow} 120412000p {ihigh} 120413950p {ihigh} 120414000p {ilow} 120417950p {ilow} 120418000p {ihigh} 120418950p {ihigh} 120419000p {ilow} 120419950p {ilow} 120420000p {ihigh} 120420950p {ihigh} 120421000p {ilow} 120423950p {ilow} 120424000p {ihigh} 120427950p {ihigh} 120428000p {ilow} 120429950p {ilow} 120430000p {ihigh} 120430950p {ihigh} 120431000p {ilow} 120433950p {ilow} 120434000p {ihigh} 120434950p {ihigh} 120435000p {ilow} 120435950p {ilow} 120436000p {ihigh} 120437950p {ihigh} 120438000p {ilow} 120439950p {ilow} 120440000p {ihigh} 120442950p {ihigh} 120443000p {ilow} 120443950p {ilow} 120444000p {ihigh} 120444950p {ihigh} 120445000p {ilow} 120445950p {ilow} 120446000p {ihigh} 120446950p {ihigh} 120447000p {ilow} 120448950p {ilow} 120449000p {ihigh} 120453950p {ihigh} 120454000p {ilow} 120454950p {ilow} 120455000p {ihigh} 120455950p {ihigh} 120456000p {ilow} 120459950p {ilow} 120460000p {ihigh} 120462950p {ihigh} 120463000p {ilow} 120465950p {ilow} 120466000p {ihigh} 120466950p {ihigh} 120467000p {ilow} 120468950p {ilow} 120469000p {ihigh} 120469950p {ihigh} 120470000p {ilow} 120471950p {ilow} 120472000p {ihigh} 120473950p {ihigh} 120474000p {ilow} 120474950p {ilow} 120475000p {ihigh} 120476950p {ihigh} 120477000p {ilow} 120477950p {ilow} 120478000p {ihigh} 120478950p {ihigh} 120479000p {ilow} 120479950p {ilow} 120480000p {ihigh} 120481950p {ihigh} 120482000p {ilow} 120482950p {ilow} 120483000p {ihigh} 120486950p {ihigh} 120487000p {ilow} 120487950p {ilow} 120488000p {ihigh} 120489950p {ihigh} 120490000p {ilow} 120492950p {ilow} 120493000p {ihigh} 120494950p {ihigh} 120495000p {ilow} 120495950p {ilow} 120496000p {ihigh} 120496950p {ihigh} 120497000p {ilow} 120498950p {ilow} 120499000p {ihigh} 120499950p {ihigh} 120500000p {ilow} 120500950p {ilow} 120501000p {ihigh} 120503950p {ihigh} 120504000p {ilow} 120504950p {ilow} 120505000p {ihigh} 120507950p {ihigh} 120508000p {ilow} 120509950p {ilow} 120510000p {ihigh} 120511950p {ihigh} 120512000p {ilow} 120513950p {ilow} 120514000p {ihigh} 120514950p {ihigh} 120515000p {ilow} 120515950p {ilow} 120516000p {ihigh} 120516950p {ihigh} 120517000p {ilow} 120517950p {ilow} 120518000p {ihigh} 120518950p {ihigh} 120519000p {ilow} 120519950p {ilow} 120520000p {ihigh} 120526950p {ihigh} 120527000p {iavg})
VPATTERN PATTERN 0 pwl(0p 0.5 119999950p 0.5 120000000p 0 120005950p 0 120006000p 1 120006950p 1 120007000p 0 120011950p 0 120012000p 1 120013950p 1 120014000p 0 120017950p 0 120018000p 1 120018950p 1 120019000p 0 120019950p 0 120020000p 1 120020950p 1 120021000p 0 120023950p 0 120024000p 1 120027950p 1 120028000p 0 120029950p 0 120030000p 1 120030950p 1 120031000p 0 120033950p 0 120034000p 1 120034950p 1 120035000p 0 120035950p 0 120036000p 1 120037950p 1 120038000p 0 120039950p 0 120040000p 1 120042950p 1 120043000p 0 120043950p 0 120044000p 1 120044950p 1 120045000p 0 120045950p 0 120046000p 1 120046950p 1 120047000p 0 120048950p 0 120049000p 1 120053950p 1 120054000p 0 120054950p 0 120055000p 1 120055950p 1 120056000p 0 120059950p 0 120060000p 1 120062950p 1 120063000p 0 120065950p 0 120066000p 1 120066950p 1 120067000p 0 120068950p 0 120069000p 1 120069950p 1 120070000p 0 120071950p 0 120072000p 1 120073950p 1 120074000p 0 120074950p 0 120075000p 1 120076950p 1 120077000p 0 120077950p 0 120078000p 1 120078950p 1 120079000p 0 120079950p 0 120080000p 1 120081950p 1 120082000p 0 120082950p 0 120083000p 1 120086950p 1 120087000p 0 120087950p 0 120088000p 1 120089950p 1 120090000p 0 120092950p 0 120093000p 1 120094950p 1 120095000p 0 120095950p 0 120096000p 1 120096950p 1 120097000p 0 120098950p 0 120099000p 1 120099950p 1 120100000p 0 120100950p 0 120101000p 1 120103950p 1 120104000p 0 120104950p 0 120105000p 1 120107950p 1 120108000p 0 120109950p 0 120110000p 1 120111950p 1 120112000p 0 120113950p 0 120114000p 1 120114950p 1 120115000p 0 120115950p 0 120116000p 1 120116950p 1 120117000p 0 120117950p 0 120118000p 1 120118950p 1 120119000p 0 120119950p 0 120120000p 1 120126950p 1 120127000p 0.5 120399950p 0.5 120400000p 0 120405950p 0 120406000p 1 120406950p 1 120407000p 0 120411950p 0 120412000p 1 120413950p 1 120414000p 0 120417950p 0 120418000p 1 120418950p 1 120419000p 0 120419950p 0 120420000p 1 120420950p 1 120421000p 0 120423950p 0 120424000p 1 120427950p 1 120428000p 0 120429950p 0 120430000p 1 120430950p 1 120431000p 0 120433950p 0 120434000p 1 120434950p 1 120435000p 0 120435950p 0 120436000p 1 120437950p 1 120438000p 0 120439950p 0 120440000p 1 120442950p 1 120443000p 0 120443950p 0 120444000p 1 120444950p 1 120445000p 0 120445950p 0 120446000p 1 120446950p 1 120447000p 0 120448950p 0 120449000p 1 120453950p 1 120454000p 0 120454950p 0 120455000p 1 120455950p 1 120456000p 0 120459950p 0 120460000p 1 120462950p 1 120463000p 0 120465950p 0 120466000p 1 120466950p 1 120467000p 0 120468950p 0 120469000p 1 120469950p 1 120470000p 0 120471950p 0 120472000p 1 120473950p 1 120474000p 0 120474950p 0 120475000p 1 120476950p 1 120477000p 0 120477950p 0 120478000p 1 120478950p 1 120479000p 0 120479950p 0 120480000p 1 120481950p 1 120482000p 0 120482950p 0 120483000p 1 120486950p 1 120487000p 0 120487950p 0 120488000p 1 120489950p 1 120490000p 0 120492950p 0 120493000p 1 120494950p 1 120495000p 0 120495950p 0 120496000p 1 120496950p 1 120497000p 0 120498950p 0 120499000p 1 120499950p 1 120500000p 0 120500950p 0 120501000p 1 120503950p 1 120504000p 0 120504950p 0 120505000p 1 120507950p 1 120508000p 0 120509950p 0 120510000p 1 120511950p 1 120512000p 0 120513950p 0 120514000p 1 120514950p 1 120515000p 0 120515950p 0 120516000p 1 120516950p 1 120517000p 0 120517950p 0 120518000p 1 120518950p 1 120519000p 0 120519950p 0 120520000p 1 120526950p 1 120527000p 0.5)
RPATTERN PATTERN 0 1meg
