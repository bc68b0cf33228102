magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798191063
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -1886 -550 1886 840
<< pmos >>
rect -1618 0 -1418 400
rect -1342 0 -1142 400
rect -1066 0 -866 400
rect -790 0 -590 400
rect -514 0 -314 400
rect -238 0 -38 400
rect 38 0 238 400
rect 314 0 514 400
rect 590 0 790 400
rect 866 0 1066 400
rect 1142 0 1342 400
rect 1418 0 1618 400
<< pdiff >>
rect -1686 386 -1618 400
rect -1686 14 -1672 386
rect -1640 14 -1618 386
rect -1686 0 -1618 14
rect -1418 386 -1342 400
rect -1418 14 -1396 386
rect -1364 14 -1342 386
rect -1418 0 -1342 14
rect -1142 386 -1066 400
rect -1142 14 -1120 386
rect -1088 14 -1066 386
rect -1142 0 -1066 14
rect -866 386 -790 400
rect -866 14 -844 386
rect -812 14 -790 386
rect -866 0 -790 14
rect -590 386 -514 400
rect -590 14 -568 386
rect -536 14 -514 386
rect -590 0 -514 14
rect -314 386 -238 400
rect -314 14 -292 386
rect -260 14 -238 386
rect -314 0 -238 14
rect -38 386 38 400
rect -38 14 -16 386
rect 16 14 38 386
rect -38 0 38 14
rect 238 386 314 400
rect 238 14 260 386
rect 292 14 314 386
rect 238 0 314 14
rect 514 386 590 400
rect 514 14 536 386
rect 568 14 590 386
rect 514 0 590 14
rect 790 386 866 400
rect 790 14 812 386
rect 844 14 866 386
rect 790 0 866 14
rect 1066 386 1142 400
rect 1066 14 1088 386
rect 1120 14 1142 386
rect 1066 0 1142 14
rect 1342 386 1418 400
rect 1342 14 1364 386
rect 1396 14 1418 386
rect 1342 0 1418 14
rect 1618 386 1686 400
rect 1618 14 1640 386
rect 1672 14 1686 386
rect 1618 0 1686 14
<< pdiffc >>
rect -1672 14 -1640 386
rect -1396 14 -1364 386
rect -1120 14 -1088 386
rect -844 14 -812 386
rect -568 14 -536 386
rect -292 14 -260 386
rect -16 14 16 386
rect 260 14 292 386
rect 536 14 568 386
rect 812 14 844 386
rect 1088 14 1120 386
rect 1364 14 1396 386
rect 1640 14 1672 386
<< nsubdiff >>
rect -1838 772 1838 792
rect -1838 740 -1818 772
rect -1786 740 -1750 772
rect -1718 740 -1682 772
rect -1650 740 -1614 772
rect -1582 740 -1546 772
rect -1514 740 -1478 772
rect -1446 740 -1410 772
rect -1378 740 -1342 772
rect -1310 740 -1274 772
rect -1242 740 -1206 772
rect -1174 740 -1138 772
rect -1106 740 -1070 772
rect -1038 740 -1002 772
rect -970 740 -934 772
rect -902 740 -866 772
rect -834 740 -798 772
rect -766 740 -730 772
rect -698 740 -662 772
rect -630 740 -594 772
rect -562 740 -526 772
rect -494 740 -458 772
rect -426 740 -390 772
rect -358 740 -322 772
rect -290 740 -254 772
rect -222 740 -186 772
rect -154 740 -118 772
rect -86 740 -50 772
rect -18 740 18 772
rect 50 740 86 772
rect 118 740 154 772
rect 186 740 222 772
rect 254 740 290 772
rect 322 740 358 772
rect 390 740 426 772
rect 458 740 494 772
rect 526 740 562 772
rect 594 740 630 772
rect 662 740 698 772
rect 730 740 766 772
rect 798 740 834 772
rect 866 740 902 772
rect 934 740 970 772
rect 1002 740 1038 772
rect 1070 740 1106 772
rect 1138 740 1174 772
rect 1206 740 1242 772
rect 1274 740 1310 772
rect 1342 740 1378 772
rect 1410 740 1446 772
rect 1478 740 1514 772
rect 1546 740 1582 772
rect 1614 740 1650 772
rect 1682 740 1718 772
rect 1750 740 1786 772
rect 1818 740 1838 772
rect -1838 720 1838 740
rect -1838 671 -1766 720
rect -1838 639 -1818 671
rect -1786 639 -1766 671
rect -1838 603 -1766 639
rect -1838 571 -1818 603
rect -1786 571 -1766 603
rect -1838 535 -1766 571
rect -1838 503 -1818 535
rect -1786 503 -1766 535
rect -1838 467 -1766 503
rect -1838 435 -1818 467
rect -1786 435 -1766 467
rect 1766 671 1838 720
rect 1766 639 1786 671
rect 1818 639 1838 671
rect 1766 603 1838 639
rect 1766 571 1786 603
rect 1818 571 1838 603
rect 1766 535 1838 571
rect 1766 503 1786 535
rect 1818 503 1838 535
rect 1766 467 1838 503
rect -1838 399 -1766 435
rect 1766 435 1786 467
rect 1818 435 1838 467
rect -1838 367 -1818 399
rect -1786 367 -1766 399
rect -1838 331 -1766 367
rect -1838 299 -1818 331
rect -1786 299 -1766 331
rect -1838 263 -1766 299
rect -1838 231 -1818 263
rect -1786 231 -1766 263
rect -1838 195 -1766 231
rect -1838 163 -1818 195
rect -1786 163 -1766 195
rect -1838 127 -1766 163
rect -1838 95 -1818 127
rect -1786 95 -1766 127
rect -1838 59 -1766 95
rect -1838 27 -1818 59
rect -1786 27 -1766 59
rect -1838 -9 -1766 27
rect 1766 399 1838 435
rect 1766 367 1786 399
rect 1818 367 1838 399
rect 1766 331 1838 367
rect 1766 299 1786 331
rect 1818 299 1838 331
rect 1766 263 1838 299
rect 1766 231 1786 263
rect 1818 231 1838 263
rect 1766 195 1838 231
rect 1766 163 1786 195
rect 1818 163 1838 195
rect 1766 127 1838 163
rect 1766 95 1786 127
rect 1818 95 1838 127
rect 1766 59 1838 95
rect 1766 27 1786 59
rect 1818 27 1838 59
rect -1838 -41 -1818 -9
rect -1786 -41 -1766 -9
rect -1838 -77 -1766 -41
rect -1838 -109 -1818 -77
rect -1786 -109 -1766 -77
rect -1838 -145 -1766 -109
rect 1766 -9 1838 27
rect 1766 -41 1786 -9
rect 1818 -41 1838 -9
rect 1766 -77 1838 -41
rect 1766 -109 1786 -77
rect 1818 -109 1838 -77
rect -1838 -177 -1818 -145
rect -1786 -177 -1766 -145
rect -1838 -213 -1766 -177
rect -1838 -245 -1818 -213
rect -1786 -245 -1766 -213
rect -1838 -281 -1766 -245
rect -1838 -313 -1818 -281
rect -1786 -313 -1766 -281
rect -1838 -349 -1766 -313
rect -1838 -381 -1818 -349
rect -1786 -381 -1766 -349
rect -1838 -430 -1766 -381
rect 1766 -145 1838 -109
rect 1766 -177 1786 -145
rect 1818 -177 1838 -145
rect 1766 -213 1838 -177
rect 1766 -245 1786 -213
rect 1818 -245 1838 -213
rect 1766 -281 1838 -245
rect 1766 -313 1786 -281
rect 1818 -313 1838 -281
rect 1766 -349 1838 -313
rect 1766 -381 1786 -349
rect 1818 -381 1838 -349
rect 1766 -430 1838 -381
rect -1838 -450 1838 -430
rect -1838 -482 -1818 -450
rect -1786 -482 -1750 -450
rect -1718 -482 -1682 -450
rect -1650 -482 -1614 -450
rect -1582 -482 -1546 -450
rect -1514 -482 -1478 -450
rect -1446 -482 -1410 -450
rect -1378 -482 -1342 -450
rect -1310 -482 -1274 -450
rect -1242 -482 -1206 -450
rect -1174 -482 -1138 -450
rect -1106 -482 -1070 -450
rect -1038 -482 -1002 -450
rect -970 -482 -934 -450
rect -902 -482 -866 -450
rect -834 -482 -798 -450
rect -766 -482 -730 -450
rect -698 -482 -662 -450
rect -630 -482 -594 -450
rect -562 -482 -526 -450
rect -494 -482 -458 -450
rect -426 -482 -390 -450
rect -358 -482 -322 -450
rect -290 -482 -254 -450
rect -222 -482 -186 -450
rect -154 -482 -118 -450
rect -86 -482 -50 -450
rect -18 -482 18 -450
rect 50 -482 86 -450
rect 118 -482 154 -450
rect 186 -482 222 -450
rect 254 -482 290 -450
rect 322 -482 358 -450
rect 390 -482 426 -450
rect 458 -482 494 -450
rect 526 -482 562 -450
rect 594 -482 630 -450
rect 662 -482 698 -450
rect 730 -482 766 -450
rect 798 -482 834 -450
rect 866 -482 902 -450
rect 934 -482 970 -450
rect 1002 -482 1038 -450
rect 1070 -482 1106 -450
rect 1138 -482 1174 -450
rect 1206 -482 1242 -450
rect 1274 -482 1310 -450
rect 1342 -482 1378 -450
rect 1410 -482 1446 -450
rect 1478 -482 1514 -450
rect 1546 -482 1582 -450
rect 1614 -482 1650 -450
rect 1682 -482 1718 -450
rect 1750 -482 1786 -450
rect 1818 -482 1838 -450
rect -1838 -502 1838 -482
<< nsubdiffcont >>
rect -1818 740 -1786 772
rect -1750 740 -1718 772
rect -1682 740 -1650 772
rect -1614 740 -1582 772
rect -1546 740 -1514 772
rect -1478 740 -1446 772
rect -1410 740 -1378 772
rect -1342 740 -1310 772
rect -1274 740 -1242 772
rect -1206 740 -1174 772
rect -1138 740 -1106 772
rect -1070 740 -1038 772
rect -1002 740 -970 772
rect -934 740 -902 772
rect -866 740 -834 772
rect -798 740 -766 772
rect -730 740 -698 772
rect -662 740 -630 772
rect -594 740 -562 772
rect -526 740 -494 772
rect -458 740 -426 772
rect -390 740 -358 772
rect -322 740 -290 772
rect -254 740 -222 772
rect -186 740 -154 772
rect -118 740 -86 772
rect -50 740 -18 772
rect 18 740 50 772
rect 86 740 118 772
rect 154 740 186 772
rect 222 740 254 772
rect 290 740 322 772
rect 358 740 390 772
rect 426 740 458 772
rect 494 740 526 772
rect 562 740 594 772
rect 630 740 662 772
rect 698 740 730 772
rect 766 740 798 772
rect 834 740 866 772
rect 902 740 934 772
rect 970 740 1002 772
rect 1038 740 1070 772
rect 1106 740 1138 772
rect 1174 740 1206 772
rect 1242 740 1274 772
rect 1310 740 1342 772
rect 1378 740 1410 772
rect 1446 740 1478 772
rect 1514 740 1546 772
rect 1582 740 1614 772
rect 1650 740 1682 772
rect 1718 740 1750 772
rect 1786 740 1818 772
rect -1818 639 -1786 671
rect -1818 571 -1786 603
rect -1818 503 -1786 535
rect -1818 435 -1786 467
rect 1786 639 1818 671
rect 1786 571 1818 603
rect 1786 503 1818 535
rect 1786 435 1818 467
rect -1818 367 -1786 399
rect -1818 299 -1786 331
rect -1818 231 -1786 263
rect -1818 163 -1786 195
rect -1818 95 -1786 127
rect -1818 27 -1786 59
rect 1786 367 1818 399
rect 1786 299 1818 331
rect 1786 231 1818 263
rect 1786 163 1818 195
rect 1786 95 1818 127
rect 1786 27 1818 59
rect -1818 -41 -1786 -9
rect -1818 -109 -1786 -77
rect 1786 -41 1818 -9
rect 1786 -109 1818 -77
rect -1818 -177 -1786 -145
rect -1818 -245 -1786 -213
rect -1818 -313 -1786 -281
rect -1818 -381 -1786 -349
rect 1786 -177 1818 -145
rect 1786 -245 1818 -213
rect 1786 -313 1818 -281
rect 1786 -381 1818 -349
rect -1818 -482 -1786 -450
rect -1750 -482 -1718 -450
rect -1682 -482 -1650 -450
rect -1614 -482 -1582 -450
rect -1546 -482 -1514 -450
rect -1478 -482 -1446 -450
rect -1410 -482 -1378 -450
rect -1342 -482 -1310 -450
rect -1274 -482 -1242 -450
rect -1206 -482 -1174 -450
rect -1138 -482 -1106 -450
rect -1070 -482 -1038 -450
rect -1002 -482 -970 -450
rect -934 -482 -902 -450
rect -866 -482 -834 -450
rect -798 -482 -766 -450
rect -730 -482 -698 -450
rect -662 -482 -630 -450
rect -594 -482 -562 -450
rect -526 -482 -494 -450
rect -458 -482 -426 -450
rect -390 -482 -358 -450
rect -322 -482 -290 -450
rect -254 -482 -222 -450
rect -186 -482 -154 -450
rect -118 -482 -86 -450
rect -50 -482 -18 -450
rect 18 -482 50 -450
rect 86 -482 118 -450
rect 154 -482 186 -450
rect 222 -482 254 -450
rect 290 -482 322 -450
rect 358 -482 390 -450
rect 426 -482 458 -450
rect 494 -482 526 -450
rect 562 -482 594 -450
rect 630 -482 662 -450
rect 698 -482 730 -450
rect 766 -482 798 -450
rect 834 -482 866 -450
rect 902 -482 934 -450
rect 970 -482 1002 -450
rect 1038 -482 1070 -450
rect 1106 -482 1138 -450
rect 1174 -482 1206 -450
rect 1242 -482 1274 -450
rect 1310 -482 1342 -450
rect 1378 -482 1410 -450
rect 1446 -482 1478 -450
rect 1514 -482 1546 -450
rect 1582 -482 1614 -450
rect 1650 -482 1682 -450
rect 1718 -482 1750 -450
rect 1786 -482 1818 -450
<< poly >>
rect -1618 400 -1418 436
rect -1342 400 -1142 436
rect -1066 400 -866 436
rect -790 400 -590 436
rect -514 400 -314 436
rect -238 400 -38 436
rect 38 400 238 436
rect 314 400 514 436
rect 590 400 790 436
rect 866 400 1066 436
rect 1142 400 1342 436
rect 1418 400 1618 436
rect -1618 -50 -1418 0
rect -1342 -50 -1142 0
rect -1686 -64 -1142 -50
rect -1686 -96 -1672 -64
rect -1640 -96 -1142 -64
rect -1686 -110 -1142 -96
rect -1066 -50 -866 0
rect -790 -50 -590 0
rect -1066 -64 -590 -50
rect -1066 -96 -844 -64
rect -812 -96 -590 -64
rect -1066 -110 -590 -96
rect -514 -50 -314 0
rect -238 -50 -38 0
rect -514 -64 -38 -50
rect -514 -96 -292 -64
rect -260 -96 -38 -64
rect -514 -110 -38 -96
rect 38 -50 238 0
rect 314 -50 514 0
rect 38 -64 514 -50
rect 38 -96 260 -64
rect 292 -96 514 -64
rect 38 -110 514 -96
rect 590 -50 790 0
rect 866 -50 1066 0
rect 590 -64 1066 -50
rect 590 -96 812 -64
rect 844 -96 1066 -64
rect 590 -110 1066 -96
rect 1142 -50 1342 0
rect 1418 -50 1618 0
rect 1142 -64 1686 -50
rect 1142 -96 1640 -64
rect 1672 -96 1686 -64
rect 1142 -110 1686 -96
<< polycont >>
rect -1672 -96 -1640 -64
rect -844 -96 -812 -64
rect -292 -96 -260 -64
rect 260 -96 292 -64
rect 812 -96 844 -64
rect 1640 -96 1672 -64
<< metal1 >>
rect -1838 772 1838 792
rect -1838 740 -1818 772
rect -1786 740 -1750 772
rect -1718 740 -1682 772
rect -1650 740 -1614 772
rect -1582 740 -1546 772
rect -1514 740 -1478 772
rect -1446 740 -1410 772
rect -1378 740 -1342 772
rect -1310 740 -1274 772
rect -1242 740 -1206 772
rect -1174 740 -1138 772
rect -1106 740 -1070 772
rect -1038 740 -1002 772
rect -970 740 -934 772
rect -902 740 -866 772
rect -834 740 -798 772
rect -766 740 -730 772
rect -698 740 -662 772
rect -630 740 -594 772
rect -562 740 -526 772
rect -494 740 -458 772
rect -426 740 -390 772
rect -358 740 -322 772
rect -290 740 -254 772
rect -222 740 -186 772
rect -154 740 -118 772
rect -86 740 -50 772
rect -18 740 18 772
rect 50 740 86 772
rect 118 740 154 772
rect 186 740 222 772
rect 254 740 290 772
rect 322 740 358 772
rect 390 740 426 772
rect 458 740 494 772
rect 526 740 562 772
rect 594 740 630 772
rect 662 740 698 772
rect 730 740 766 772
rect 798 740 834 772
rect 866 740 902 772
rect 934 740 970 772
rect 1002 740 1038 772
rect 1070 740 1106 772
rect 1138 740 1174 772
rect 1206 740 1242 772
rect 1274 740 1310 772
rect 1342 740 1378 772
rect 1410 740 1446 772
rect 1478 740 1514 772
rect 1546 740 1582 772
rect 1614 740 1650 772
rect 1682 740 1718 772
rect 1750 740 1786 772
rect 1818 740 1838 772
rect -1838 720 1838 740
rect -1838 671 -1766 720
rect -1838 639 -1818 671
rect -1786 639 -1766 671
rect 1766 671 1838 720
rect -1838 603 -1766 639
rect -1838 571 -1818 603
rect -1786 571 -1766 603
rect -1838 535 -1766 571
rect -1838 503 -1818 535
rect -1786 503 -1766 535
rect -1838 467 -1766 503
rect -1838 435 -1818 467
rect -1786 435 -1766 467
rect -1838 399 -1766 435
rect -1838 367 -1818 399
rect -1786 367 -1766 399
rect -850 510 -806 640
rect -850 470 -848 510
rect -808 470 -806 510
rect -1838 331 -1766 367
rect -1838 299 -1818 331
rect -1786 299 -1766 331
rect -1838 263 -1766 299
rect -1838 231 -1818 263
rect -1786 231 -1766 263
rect -1838 195 -1766 231
rect -1838 163 -1818 195
rect -1786 163 -1766 195
rect -1838 127 -1766 163
rect -1838 95 -1818 127
rect -1786 95 -1766 127
rect -1838 59 -1766 95
rect -1838 27 -1818 59
rect -1786 27 -1766 59
rect -1838 -9 -1766 27
rect -1838 -41 -1818 -9
rect -1786 -41 -1766 -9
rect -1838 -77 -1766 -41
rect -1838 -109 -1818 -77
rect -1786 -109 -1766 -77
rect -1678 386 -1634 396
rect -1678 376 -1672 386
rect -1640 376 -1634 386
rect -1678 24 -1676 376
rect -1636 24 -1634 376
rect -1678 14 -1672 24
rect -1640 14 -1634 24
rect -1678 -64 -1634 14
rect -1402 386 -1358 396
rect -1402 376 -1396 386
rect -1364 376 -1358 386
rect -1402 24 -1400 376
rect -1360 24 -1358 376
rect -1402 14 -1396 24
rect -1364 14 -1358 24
rect -1402 4 -1358 14
rect -1126 386 -1082 396
rect -1126 376 -1120 386
rect -1088 376 -1082 386
rect -1126 24 -1124 376
rect -1084 24 -1082 376
rect -1126 14 -1120 24
rect -1088 14 -1082 24
rect -1126 4 -1082 14
rect -850 386 -806 470
rect -298 630 -254 640
rect -298 590 -296 630
rect -256 590 -254 630
rect -850 14 -844 386
rect -812 14 -806 386
rect -850 4 -806 14
rect -574 386 -530 396
rect -574 376 -568 386
rect -536 376 -530 386
rect -574 24 -572 376
rect -532 24 -530 376
rect -574 14 -568 24
rect -536 14 -530 24
rect -574 4 -530 14
rect -298 386 -254 590
rect 254 630 298 640
rect 254 590 256 630
rect 296 590 298 630
rect -298 14 -292 386
rect -260 14 -254 386
rect -298 4 -254 14
rect -22 386 22 396
rect -22 376 -16 386
rect 16 376 22 386
rect -22 24 -20 376
rect 20 24 22 376
rect -22 14 -16 24
rect 16 14 22 24
rect -22 4 22 14
rect 254 386 298 590
rect 806 510 850 640
rect 806 470 808 510
rect 848 470 850 510
rect 254 14 260 386
rect 292 14 298 386
rect 254 4 298 14
rect 530 386 574 396
rect 530 376 536 386
rect 568 376 574 386
rect 530 24 532 376
rect 572 24 574 376
rect 530 14 536 24
rect 568 14 574 24
rect 530 4 574 14
rect 806 386 850 470
rect 1766 639 1786 671
rect 1818 639 1838 671
rect 1766 603 1838 639
rect 1766 571 1786 603
rect 1818 571 1838 603
rect 1766 535 1838 571
rect 1766 503 1786 535
rect 1818 503 1838 535
rect 1766 467 1838 503
rect 1766 435 1786 467
rect 1818 435 1838 467
rect 1766 399 1838 435
rect 806 14 812 386
rect 844 14 850 386
rect 806 4 850 14
rect 1082 386 1126 396
rect 1082 376 1088 386
rect 1120 376 1126 386
rect 1082 24 1084 376
rect 1124 24 1126 376
rect 1082 14 1088 24
rect 1120 14 1126 24
rect 1082 4 1126 14
rect 1358 386 1402 396
rect 1358 376 1364 386
rect 1396 376 1402 386
rect 1358 24 1360 376
rect 1400 24 1402 376
rect 1358 14 1364 24
rect 1396 14 1402 24
rect 1358 4 1402 14
rect 1634 386 1678 396
rect 1634 376 1640 386
rect 1672 376 1678 386
rect 1634 24 1636 376
rect 1676 24 1678 376
rect 1634 14 1640 24
rect 1672 14 1678 24
rect -1678 -96 -1672 -64
rect -1640 -96 -1634 -64
rect -1678 -106 -1634 -96
rect -850 -64 -806 -54
rect -850 -96 -844 -64
rect -812 -96 -806 -64
rect -1838 -145 -1766 -109
rect -1838 -177 -1818 -145
rect -1786 -177 -1766 -145
rect -1838 -213 -1766 -177
rect -1838 -245 -1818 -213
rect -1786 -245 -1766 -213
rect -1838 -281 -1766 -245
rect -1838 -313 -1818 -281
rect -1786 -313 -1766 -281
rect -1838 -349 -1766 -313
rect -1838 -381 -1818 -349
rect -1786 -381 -1766 -349
rect -850 -180 -806 -96
rect -850 -220 -848 -180
rect -808 -220 -806 -180
rect -850 -350 -806 -220
rect -298 -64 -254 -54
rect -298 -96 -292 -64
rect -260 -96 -254 -64
rect -298 -300 -254 -96
rect -298 -340 -296 -300
rect -256 -340 -254 -300
rect -298 -350 -254 -340
rect 254 -64 298 -54
rect 254 -96 260 -64
rect 292 -96 298 -64
rect 254 -300 298 -96
rect 254 -340 256 -300
rect 296 -340 298 -300
rect 254 -350 298 -340
rect 806 -64 850 -54
rect 806 -96 812 -64
rect 844 -96 850 -64
rect 806 -180 850 -96
rect 1634 -64 1678 14
rect 1634 -96 1640 -64
rect 1672 -96 1678 -64
rect 1634 -106 1678 -96
rect 1766 367 1786 399
rect 1818 367 1838 399
rect 1766 331 1838 367
rect 1766 299 1786 331
rect 1818 299 1838 331
rect 1766 263 1838 299
rect 1766 231 1786 263
rect 1818 231 1838 263
rect 1766 195 1838 231
rect 1766 163 1786 195
rect 1818 163 1838 195
rect 1766 127 1838 163
rect 1766 95 1786 127
rect 1818 95 1838 127
rect 1766 59 1838 95
rect 1766 27 1786 59
rect 1818 27 1838 59
rect 1766 -9 1838 27
rect 1766 -41 1786 -9
rect 1818 -41 1838 -9
rect 1766 -77 1838 -41
rect 806 -220 808 -180
rect 848 -220 850 -180
rect 806 -350 850 -220
rect 1766 -109 1786 -77
rect 1818 -109 1838 -77
rect 1766 -145 1838 -109
rect 1766 -177 1786 -145
rect 1818 -177 1838 -145
rect 1766 -213 1838 -177
rect 1766 -245 1786 -213
rect 1818 -245 1838 -213
rect 1766 -281 1838 -245
rect 1766 -313 1786 -281
rect 1818 -313 1838 -281
rect 1766 -349 1838 -313
rect -1838 -430 -1766 -381
rect 1766 -381 1786 -349
rect 1818 -381 1838 -349
rect 1766 -430 1838 -381
rect -1838 -450 1838 -430
rect -1838 -482 -1818 -450
rect -1786 -482 -1750 -450
rect -1718 -482 -1682 -450
rect -1650 -482 -1614 -450
rect -1582 -482 -1546 -450
rect -1514 -482 -1478 -450
rect -1446 -482 -1410 -450
rect -1378 -482 -1342 -450
rect -1310 -482 -1274 -450
rect -1242 -482 -1206 -450
rect -1174 -482 -1138 -450
rect -1106 -482 -1070 -450
rect -1038 -482 -1002 -450
rect -970 -482 -934 -450
rect -902 -482 -866 -450
rect -834 -482 -798 -450
rect -766 -482 -730 -450
rect -698 -482 -662 -450
rect -630 -482 -594 -450
rect -562 -482 -526 -450
rect -494 -482 -458 -450
rect -426 -482 -390 -450
rect -358 -482 -322 -450
rect -290 -482 -254 -450
rect -222 -482 -186 -450
rect -154 -482 -118 -450
rect -86 -482 -50 -450
rect -18 -482 18 -450
rect 50 -482 86 -450
rect 118 -482 154 -450
rect 186 -482 222 -450
rect 254 -482 290 -450
rect 322 -482 358 -450
rect 390 -482 426 -450
rect 458 -482 494 -450
rect 526 -482 562 -450
rect 594 -482 630 -450
rect 662 -482 698 -450
rect 730 -482 766 -450
rect 798 -482 834 -450
rect 866 -482 902 -450
rect 934 -482 970 -450
rect 1002 -482 1038 -450
rect 1070 -482 1106 -450
rect 1138 -482 1174 -450
rect 1206 -482 1242 -450
rect 1274 -482 1310 -450
rect 1342 -482 1378 -450
rect 1410 -482 1446 -450
rect 1478 -482 1514 -450
rect 1546 -482 1582 -450
rect 1614 -482 1650 -450
rect 1682 -482 1718 -450
rect 1750 -482 1786 -450
rect 1818 -482 1838 -450
rect -1838 -502 1838 -482
<< via1 >>
rect -848 470 -808 510
rect -1676 24 -1672 376
rect -1672 24 -1640 376
rect -1640 24 -1636 376
rect -1400 24 -1396 376
rect -1396 24 -1364 376
rect -1364 24 -1360 376
rect -1124 24 -1120 376
rect -1120 24 -1088 376
rect -1088 24 -1084 376
rect -296 590 -256 630
rect -572 24 -568 376
rect -568 24 -536 376
rect -536 24 -532 376
rect 256 590 296 630
rect -20 24 -16 376
rect -16 24 16 376
rect 16 24 20 376
rect 808 470 848 510
rect 532 24 536 376
rect 536 24 568 376
rect 568 24 572 376
rect 1084 24 1088 376
rect 1088 24 1120 376
rect 1120 24 1124 376
rect 1360 24 1364 376
rect 1364 24 1396 376
rect 1396 24 1400 376
rect 1636 24 1640 376
rect 1640 24 1672 376
rect 1672 24 1676 376
rect -848 -220 -808 -180
rect -296 -340 -256 -300
rect 256 -340 296 -300
rect 808 -220 848 -180
<< metal2 >>
rect -306 630 306 640
rect -306 590 -296 630
rect -256 590 256 630
rect 296 590 306 630
rect -306 580 306 590
rect -858 510 858 520
rect -858 470 -848 510
rect -808 470 808 510
rect 848 470 858 510
rect -858 460 858 470
rect -1686 24 -1676 376
rect -1636 24 -1400 376
rect -1360 24 -1124 376
rect -1084 24 -572 376
rect -532 24 -20 376
rect 20 24 532 376
rect 572 24 1084 376
rect 1124 24 1360 376
rect 1400 24 1636 376
rect 1676 24 1686 376
rect -858 -180 858 -170
rect -858 -220 -848 -180
rect -808 -220 808 -180
rect 848 -220 858 -180
rect -858 -230 858 -220
rect -306 -300 306 -290
rect -306 -340 -296 -300
rect -256 -340 256 -300
rect 296 -340 306 -300
rect -306 -350 306 -340
<< labels >>
rlabel metal2 -138 200 -138 200 0 S
rlabel metal2 0 490 0 490 0 DA
rlabel metal2 0 610 0 610 0 DB
rlabel metal2 0 -200 0 -200 0 GA
rlabel metal2 0 -320 0 -320 0 GB
rlabel metal1 0 -492 0 -492 0 B
<< end >>
