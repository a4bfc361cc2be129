* Written by python3 -m horlux.prbs: PRBS7 bursts of 127 bits at 1 Gb/s with 50 ps edges, first bits at 150 us, 150.4 us.
* IDATA holds iavg for the operating point and between bursts, and drives the photodiode between ilow and ihigh.
* VPATTERN gives the same bits in volts for the eye.
IDATA 0 PDK pwl(0p {iavg} 149999950p {iavg} 150000000p {ilow} 150005950p {ilow} 150006000p {ihigh} 150006950p {ihigh} 150007000p {ilow} 150011950p {ilow} 150012000p {ihigh} 150013950p {ihigh} 150014000p {ilow} 150017950p {ilow} 150018000p {ihigh} 150018950p {ihigh} 150019000p {ilow} 150019950p {ilow} 150020000p {ihigh} 150020950p {ihigh} 150021000p {ilow} 150023950p {ilow} 150024000p {ihigh} 150027950p {ihigh} 150028000p {ilow} 150029950p {ilow} 150030000p {ihigh} 150030950p {ihigh} 150031000p {ilow} 150033950p {ilow} 150034000p {ihigh} 150034950p {ihigh} 150035000p {ilow} 150035950p {ilow} 150036000p {ihigh} 150037950p {ihigh} 150038000p {ilow} 150039950p {ilow} 150040000p {ihigh} 150042950p {ihigh} 150043000p {ilow} 150043950p {ilow} 150044000p {ihigh} 150044950p {ihigh} 150045000p {ilow} 150045950p {ilow} 150046000p {ihigh} 150046950p {ihigh} 150047000p {ilow} 150048950p {ilow} 150049000p {ihigh} 150053950p {ihigh} 150054000p {ilow} 150054950p {ilow} 150055000p {ihigh} 150055950p {ihigh} 150056000p {ilow} 150059950p {ilow} 150060000p {ihigh} 150062950p {ihigh} 150063000p {ilow} 150065950p {ilow} 150066000p {ihigh} 150066950p {ihigh} 150067000p {ilow} 150068950p {ilow} 150069000p {ihigh} 150069950p {ihigh} 150070000p {ilow} 150071950p {ilow} 150072000p {ihigh} 150073950p {ihigh} 150074000p {ilow} 150074950p {ilow} 150075000p {ihigh} 150076950p {ihigh} 150077000p {ilow} 150077950p {ilow} 150078000p {ihigh} 150078950p {ihigh} 150079000p {ilow} 150079950p {ilow} 150080000p {ihigh} 150081950p {ihigh} 150082000p {ilow} 150082950p {ilow} 150083000p {ihigh} 150086950p {ihigh} 150087000p {ilow} 150087950p {ilow} 150088000p {ihigh} 150089950p {ihigh} 150090000p {ilow} 150092950p {ilow} 150093000p {ihigh} 150094950p {ihigh} 150095000p {ilow} 150095950p {ilow} 150096000p {ihigh} 150096950p {ihigh} 150097000p {ilow} 150098950p {ilow} 150099000p {ihigh} 150099950p {ihigh} 150100000p {ilow} 150100950p {ilow} 150101000p {ihigh} 150103950p {ihigh} 150104000p {ilow} 150104950p {ilow} 150105000p {ihigh} 150107950p {ihigh} 150108000p {ilow} 150109950p {ilow} 150110000p {ihigh} 150111950p {ihigh} 150112000p {ilow} 150113950p {ilow} 150114000p {ihigh} 150114950p {ihigh} 150115000p {ilow} 150115950p {ilow} 150116000p {ihigh} 150116950p {ihigh} 150117000p {ilow} 150117950p {ilow} 150118000p {ihigh} 150118950p {ihigh} 150119000p {ilow} 150119950p {ilow} 150120000p {ihigh} 150126950p {ihigh} 150127000p {iavg} 150399950p {iavg} 150400000p {ilow} 150405950p {ilow} 150406000p {ihigh} 150406950p {ihigh} 150407000p {ilow} 150411950p {ilow} 150412000p {ihigh} 150413950p {ihigh} 150414000p {ilow} 150417950p {ilow} 150418000p {ihigh} 150418950p {ihigh} 150419000p {ilow} 150419950p {ilow} 150420000p {ihigh} 150420950p {ihigh} 150421000p {ilow} 150423950p {ilow} 150424000p {ihigh} 150427950p {ihigh} 150428000p {ilow} 150429950p {ilow} 150430000p {ihigh} 150430950p {ihigh} 150431000p {ilow} 150433950p {ilow} 150434000p {ihigh} 150434950p {ihigh} 150435000p {ilow} 150435950p {ilow} 150436000p {ihigh} 150437950p {ihigh} 150438000p {ilow} 150439950p {ilow} 150440000p {ihigh} 150442950p {ihigh} 150443000p {ilow} 150443950p {ilow} 150444000p {ihigh} 150444950p {ihigh} 150445000p {ilow} 150445950p {ilow} 150446000p {ihigh} 150446950p {ihigh} 150447000p {ilow} 150448950p {ilow} 150449000p {ihigh} 150453950p {ihigh} 150454000p {ilow} 150454950p {ilow} 150455000p {ihigh} 150455950p {ihigh} 150456000p {ilow} 150459950p {ilow} 150460000p {ihigh} 150462950p {ihigh} 150463000p {ilow} 150465950p {ilow} 150466000p {ihigh} 150466950p {ihigh} 150467000p {ilow} 150468950p {ilow} 150469000p {ihigh} 150469950p {ihigh} 150470000p {ilow} 150471950p {ilow} 150472000p {ihigh} 150473950p {ihigh} 150474000p {ilow} 150474950p {ilow} 150475000p {ihigh} 150476950p {ihigh} 150477000p {ilow} 150477950p {ilow} 150478000p {ihigh} 150478950p {ihigh} 150479000p {ilow} 150479950p {ilow} 150480000p {ihigh} 150481950p {ihigh} 150482000p {ilow} 150482950p {ilow} 150483000p {ihigh} 150486950p {ihigh} 150487000p {ilow} 150487950p {ilow} 150488000p {ihigh} 150489950p {ihigh} 150490000p {ilow} 150492950p {ilow} 150493000p {ihigh} 150494950p {ihigh} 150495000p {ilow} 150495950p {ilow} 150496000p {ihigh} 150496950p {ihigh} 150497000p {ilow} 150498950p {ilow} 150499000p {ihigh} 150499950p {ihigh} 150500000p {ilow} 150500950p {ilow} 150501000p {ihigh} 150503950p {ihigh} 150504000p {ilow} 150504950p {ilow} 150505000p {ihigh} 150507950p {ihigh} 150508000p {ilow} 150509950p {ilow} 150510000p {ihigh} 150511950p {ihigh} 150512000p {ilow} 150513950p {ilow} 150514000p {ihigh} 150514950p {ihigh} 150515000p {ilow} 150515950p {ilow} 150516000p {ihigh} 150516950p {ihigh} 150517000p {ilow} 150517950p {ilow} 150518000p {ihigh} 150518950p {ihigh} 150519000p {ilow} 150519950p {ilow} 150520000p {ihigh} 150526950p {ihigh} 150527000p {iavg})
VPATTERN PATTERN 0 pwl(0p 0.5 149999950p 0.5 150000000p 0 150005950p 0 150006000p 1 150006950p 1 150007000p 0 150011950p 0 150012000p 1 150013950p 1 150014000p 0 150017950p 0 150018000p 1 150018950p 1 150019000p 0 150019950p 0 150020000p 1 150020950p 1 150021000p 0 150023950p 0 150024000p 1 150027950p 1 150028000p 0 150029950p 0 150030000p 1 150030950p 1 150031000p 0 150033950p 0 150034000p 1 150034950p 1 150035000p 0 150035950p 0 150036000p 1 150037950p 1 150038000p 0 150039950p 0 150040000p 1 150042950p 1 150043000p 0 150043950p 0 150044000p 1 150044950p 1 150045000p 0 150045950p 0 150046000p 1 150046950p 1 150047000p 0 150048950p 0 150049000p 1 150053950p 1 150054000p 0 150054950p 0 150055000p 1 150055950p 1 150056000p 0 150059950p 0 150060000p 1 150062950p 1 150063000p 0 150065950p 0 150066000p 1 150066950p 1 150067000p 0 150068950p 0 150069000p 1 150069950p 1 150070000p 0 150071950p 0 150072000p 1 150073950p 1 150074000p 0 150074950p 0 150075000p 1 150076950p 1 150077000p 0 150077950p 0 150078000p 1 150078950p 1 150079000p 0 150079950p 0 150080000p 1 150081950p 1 150082000p 0 150082950p 0 150083000p 1 150086950p 1 150087000p 0 150087950p 0 150088000p 1 150089950p 1 150090000p 0 150092950p 0 150093000p 1 150094950p 1 150095000p 0 150095950p 0 150096000p 1 150096950p 1 150097000p 0 150098950p 0 150099000p 1 150099950p 1 150100000p 0 150100950p 0 150101000p 1 150103950p 1 150104000p 0 150104950p 0 150105000p 1 150107950p 1 150108000p 0 150109950p 0 150110000p 1 150111950p 1 150112000p 0 150113950p 0 150114000p 1 150114950p 1 150115000p 0 150115950p 0 150116000p 1 150116950p 1 150117000p 0 150117950p 0 150118000p 1 150118950p 1 150119000p 0 150119950p 0 150120000p 1 150126950p 1 150127000p 0.5 150399950p 0.5 150400000p 0 150405950p 0 150406000p 1 150406950p 1 150407000p 0 150411950p 0 150412000p 1 150413950p 1 150414000p 0 150417950p 0 150418000p 1 150418950p 1 150419000p 0 150419950p 0 150420000p 1 150420950p 1 150421000p 0 150423950p 0 150424000p 1 150427950p 1 150428000p 0 150429950p 0 150430000p 1 150430950p 1 150431000p 0 150433950p 0 150434000p 1 150434950p 1 150435000p 0 150435950p 0 150436000p 1 150437950p 1 150438000p 0 150439950p 0 150440000p 1 150442950p 1 150443000p 0 150443950p 0 150444000p 1 150444950p 1 150445000p 0 150445950p 0 150446000p 1 150446950p 1 150447000p 0 150448950p 0 150449000p 1 150453950p 1 150454000p 0 150454950p 0 150455000p 1 150455950p 1 150456000p 0 150459950p 0 150460000p 1 150462950p 1 150463000p 0 150465950p 0 150466000p 1 150466950p 1 150467000p 0 150468950p 0 150469000p 1 150469950p 1 150470000p 0 150471950p 0 150472000p 1 150473950p 1 150474000p 0 150474950p 0 150475000p 1 150476950p 1 150477000p 0 150477950p 0 150478000p 1 150478950p 1 150479000p 0 150479950p 0 150480000p 1 150481950p 1 150482000p 0 150482950p 0 150483000p 1 150486950p 1 150487000p 0 150487950p 0 150488000p 1 150489950p 1 150490000p 0 150492950p 0 150493000p 1 150494950p 1 150495000p 0 150495950p 0 150496000p 1 150496950p 1 150497000p 0 150498950p 0 150499000p 1 150499950p 1 150500000p 0 150500950p 0 150501000p 1 150503950p 1 150504000p 0 150504950p 0 150505000p 1 150507950p 1 150508000p 0 150509950p 0 150510000p 1 150511950p 1 150512000p 0 150513950p 0 150514000p 1 150514950p 1 150515000p 0 150515950p 0 150516000p 1 150516950p 1 150517000p 0 150517950p 0 150518000p 1 150518950p 1 150519000p 0 150519950p 0 150520000p 1 150526950p 1 150527000p 0.5)
RPATTERN PATTERN 0 1meg
