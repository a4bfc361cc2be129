* Written by python3 -m horlux.prbs: PRBS7 bursts of 127 bits at 1 Gb/s with 50 ps edges, first bits at 0.002 us.
* IDATA holds iavg for the operating point and between bursts, and drives the photodiode between ilow and ihigh.
* VPATTERN gives the same bits in volts for the eye.
IDATA 0 PDK pwl(0p {iavg} 1950p {iavg} 2000p {ilow} 7950p {ilow} 8000p {ihigh} 8950p {ihigh} 9000p {ilow} 13950p {ilow} 14000p {ihigh} 15950p {ihigh} 16000p {ilow} 19950p {ilow} 20000p {ihigh} 20950p {ihigh} 21000p {ilow} 21950p {ilow} 22000p {ihigh} 22950p {ihigh} 23000p {ilow} 25950p {ilow} 26000p {ihigh} 29950p {ihigh} 30000p {ilow} 31950p {ilow} 32000p {ihigh} 32950p {ihigh} 33000p {ilow} 35950p {ilow} 36000p {ihigh} 36950p {ihigh} 37000p {ilow} 37950p {ilow} 38000p {ihigh} 39950p {ihigh} 40000p {ilow} 41950p {ilow} 42000p {ihigh} 44950p {ihigh} 45000p {ilow} 45950p {ilow} 46000p {ihigh} 46950p {ihigh} 47000p {ilow} 47950p {ilow} 48000p {ihigh} 48950p {ihigh} 49000p {ilow} 50950p {ilow} 51000p {ihigh} 55950p {ihigh} 56000p {ilow} 56950p {ilow} 57000p {ihigh} 57950p {ihigh} 58000p {ilow} 61950p {ilow} 62000p {ihigh} 64950p {ihigh} 65000p {ilow} 67950p {ilow} 68000p {ihigh} 68950p {ihigh} 69000p {ilow} 70950p {ilow} 71000p {ihigh} 71950p {ihigh} 72000p {ilow} 73950p {ilow} 74000p {ihigh} 75950p {ihigh} 76000p {ilow} 76950p {ilow} 77000p {ihigh} 78950p {ihigh} 79000p {ilow} 79950p {ilow} 80000p {ihigh} 80950p {ihigh} 81000p {ilow} 81950p {ilow} 82000p {ihigh} 83950p {ihigh} 84000p {ilow} 84950p {ilow} 85000p {ihigh} 88950p {ihigh} 89000p {ilow} 89950p {ilow} 90000p {ihigh} 91950p {ihigh} 92000p {ilow} 94950p {ilow} 95000p {ihigh} 96950p {ihigh} 97000p {ilow} 97950p {ilow} 98000p {ihigh} 98950p {ihigh} 99000p {ilow} 100950p {ilow} 101000p {ihigh} 101950p {ihigh} 102000p {ilow} 102950p {ilow} 103000p {ihigh} 105950p {ihigh} 106000p {ilow} 106950p {ilow} 107000p {ihigh} 109950p {ihigh} 110000p {ilow} 111950p {ilow} 112000p {ihigh} 113950p {ihigh} 114000p {ilow} 115950p {ilow} 116000p {ihigh} 116950p {ihigh} 117000p {ilow} 117950p {ilow} 118000p {ihigh} 118950p {ihigh} 119000p {ilow} 119950p {ilow} 120000p {ihigh} 120950p {ihigh} 121000p {ilow} 121950p {ilow} 122000p {ihigh} 128950p {ihigh} 129000p {iavg})
VPATTERN PATTERN 0 pwl(0p 0.5 1950p 0.5 2000p 0 7950p 0 8000p 1 8950p 1 9000p 0 13950p 0 14000p 1 15950p 1 16000p 0 19950p 0 20000p 1 20950p 1 21000p 0 21950p 0 22000p 1 22950p 1 23000p 0 25950p 0 26000p 1 29950p 1 30000p 0 31950p 0 32000p 1 32950p 1 33000p 0 35950p 0 36000p 1 36950p 1 37000p 0 37950p 0 38000p 1 39950p 1 40000p 0 41950p 0 42000p 1 44950p 1 45000p 0 45950p 0 46000p 1 46950p 1 47000p 0 47950p 0 48000p 1 48950p 1 49000p 0 50950p 0 51000p 1 55950p 1 56000p 0 56950p 0 57000p 1 57950p 1 58000p 0 61950p 0 62000p 1 64950p 1 65000p 0 67950p 0 68000p 1 68950p 1 69000p 0 70950p 0 71000p 1 71950p 1 72000p 0 73950p 0 74000p 1 75950p 1 76000p 0 76950p 0 77000p 1 78950p 1 79000p 0 79950p 0 80000p 1 80950p 1 81000p 0 81950p 0 82000p 1 83950p 1 84000p 0 84950p 0 85000p 1 88950p 1 89000p 0 89950p 0 90000p 1 91950p 1 92000p 0 94950p 0 95000p 1 96950p 1 97000p 0 97950p 0 98000p 1 98950p 1 99000p 0 100950p 0 101000p 1 101950p 1 102000p 0 102950p 0 103000p 1 105950p 1 106000p 0 106950p 0 107000p 1 109950p 1 110000p 0 111950p 0 112000p 1 113950p 1 114000p 0 115950p 0 116000p 1 116950p 1 117000p 0 117950p 0 118000p 1 118950p 1 119000p 0 119950p 0 120000p 1 120950p 1 121000p 0 121950p 0 122000p 1 128950p 1 129000p 0.5)
RPATTERN PATTERN 0 1meg
