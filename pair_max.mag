magic
tech ihp-sg13g2
timestamp 1798191063
<< checkpaint >>
rect -1000 -1000 1000 1000
<< nmos >>
rect -1409 670 -1209 1070
rect -1171 670 -971 1070
rect -933 670 -733 1070
rect -695 670 -495 1070
rect -457 670 -257 1070
rect -219 670 -19 1070
rect 19 670 219 1070
rect 257 670 457 1070
rect 495 670 695 1070
rect 733 670 933 1070
rect 971 670 1171 1070
rect 1209 670 1409 1070
rect -1409 0 -1209 400
rect -1171 0 -971 400
rect -933 0 -733 400
rect -695 0 -495 400
rect -457 0 -257 400
rect -219 0 -19 400
rect 19 0 219 400
rect 257 0 457 400
rect 495 0 695 400
rect 733 0 933 400
rect 971 0 1171 400
rect 1209 0 1409 400
<< ndiff >>
rect -1443 1063 -1409 1070
rect -1443 677 -1436 1063
rect -1420 677 -1409 1063
rect -1443 670 -1409 677
rect -1209 1063 -1171 1070
rect -1209 677 -1198 1063
rect -1182 677 -1171 1063
rect -1209 670 -1171 677
rect -971 1063 -933 1070
rect -971 677 -960 1063
rect -944 677 -933 1063
rect -971 670 -933 677
rect -733 1063 -695 1070
rect -733 677 -722 1063
rect -706 677 -695 1063
rect -733 670 -695 677
rect -495 1063 -457 1070
rect -495 677 -484 1063
rect -468 677 -457 1063
rect -495 670 -457 677
rect -257 1063 -219 1070
rect -257 677 -246 1063
rect -230 677 -219 1063
rect -257 670 -219 677
rect -19 1063 19 1070
rect -19 677 -8 1063
rect 8 677 19 1063
rect -19 670 19 677
rect 219 1063 257 1070
rect 219 677 230 1063
rect 246 677 257 1063
rect 219 670 257 677
rect 457 1063 495 1070
rect 457 677 468 1063
rect 484 677 495 1063
rect 457 670 495 677
rect 695 1063 733 1070
rect 695 677 706 1063
rect 722 677 733 1063
rect 695 670 733 677
rect 933 1063 971 1070
rect 933 677 944 1063
rect 960 677 971 1063
rect 933 670 971 677
rect 1171 1063 1209 1070
rect 1171 677 1182 1063
rect 1198 677 1209 1063
rect 1171 670 1209 677
rect 1409 1063 1443 1070
rect 1409 677 1420 1063
rect 1436 677 1443 1063
rect 1409 670 1443 677
rect -1443 393 -1409 400
rect -1443 7 -1436 393
rect -1420 7 -1409 393
rect -1443 0 -1409 7
rect -1209 393 -1171 400
rect -1209 7 -1198 393
rect -1182 7 -1171 393
rect -1209 0 -1171 7
rect -971 393 -933 400
rect -971 7 -960 393
rect -944 7 -933 393
rect -971 0 -933 7
rect -733 393 -695 400
rect -733 7 -722 393
rect -706 7 -695 393
rect -733 0 -695 7
rect -495 393 -457 400
rect -495 7 -484 393
rect -468 7 -457 393
rect -495 0 -457 7
rect -257 393 -219 400
rect -257 7 -246 393
rect -230 7 -219 393
rect -257 0 -219 7
rect -19 393 19 400
rect -19 7 -8 393
rect 8 7 19 393
rect -19 0 19 7
rect 219 393 257 400
rect 219 7 230 393
rect 246 7 257 393
rect 219 0 257 7
rect 457 393 495 400
rect 457 7 468 393
rect 484 7 495 393
rect 457 0 495 7
rect 695 393 733 400
rect 695 7 706 393
rect 722 7 733 393
rect 695 0 733 7
rect 933 393 971 400
rect 933 7 944 393
rect 960 7 971 393
rect 933 0 971 7
rect 1171 393 1209 400
rect 1171 7 1182 393
rect 1198 7 1209 393
rect 1171 0 1209 7
rect 1409 393 1443 400
rect 1409 7 1420 393
rect 1436 7 1443 393
rect 1409 0 1443 7
<< ndiffc >>
rect -1436 677 -1420 1063
rect -1198 677 -1182 1063
rect -960 677 -944 1063
rect -722 677 -706 1063
rect -484 677 -468 1063
rect -246 677 -230 1063
rect -8 677 8 1063
rect 230 677 246 1063
rect 468 677 484 1063
rect 706 677 722 1063
rect 944 677 960 1063
rect 1182 677 1198 1063
rect 1420 677 1436 1063
rect -1436 7 -1420 393
rect -1198 7 -1182 393
rect -960 7 -944 393
rect -722 7 -706 393
rect -484 7 -468 393
rect -246 7 -230 393
rect -8 7 8 393
rect 230 7 246 393
rect 468 7 484 393
rect 706 7 722 393
rect 944 7 960 393
rect 1182 7 1198 393
rect 1420 7 1436 393
<< psubdiff >>
rect -1774 1251 1774 1261
rect -1774 1235 -1759 1251
rect -1743 1235 -1725 1251
rect -1709 1235 -1691 1251
rect -1675 1235 -1657 1251
rect -1641 1235 -1623 1251
rect -1607 1235 -1589 1251
rect -1573 1235 -1555 1251
rect -1539 1235 -1521 1251
rect -1505 1235 -1487 1251
rect -1471 1235 -1453 1251
rect -1437 1235 -1419 1251
rect -1403 1235 -1385 1251
rect -1369 1235 -1351 1251
rect -1335 1235 -1317 1251
rect -1301 1235 -1283 1251
rect -1267 1235 -1249 1251
rect -1233 1235 -1215 1251
rect -1199 1235 -1181 1251
rect -1165 1235 -1147 1251
rect -1131 1235 -1113 1251
rect -1097 1235 -1079 1251
rect -1063 1235 -1045 1251
rect -1029 1235 -1011 1251
rect -995 1235 -977 1251
rect -961 1235 -943 1251
rect -927 1235 -909 1251
rect -893 1235 -875 1251
rect -859 1235 -841 1251
rect -825 1235 -807 1251
rect -791 1235 -773 1251
rect -757 1235 -739 1251
rect -723 1235 -705 1251
rect -689 1235 -671 1251
rect -655 1235 -637 1251
rect -621 1235 -603 1251
rect -587 1235 -569 1251
rect -553 1235 -535 1251
rect -519 1235 -501 1251
rect -485 1235 -467 1251
rect -451 1235 -433 1251
rect -417 1235 -399 1251
rect -383 1235 -365 1251
rect -349 1235 -331 1251
rect -315 1235 -297 1251
rect -281 1235 -263 1251
rect -247 1235 -229 1251
rect -213 1235 -195 1251
rect -179 1235 -161 1251
rect -145 1235 -127 1251
rect -111 1235 -93 1251
rect -77 1235 -59 1251
rect -43 1235 -25 1251
rect -9 1235 9 1251
rect 25 1235 43 1251
rect 59 1235 77 1251
rect 93 1235 111 1251
rect 127 1235 145 1251
rect 161 1235 179 1251
rect 195 1235 213 1251
rect 229 1235 247 1251
rect 263 1235 281 1251
rect 297 1235 315 1251
rect 331 1235 349 1251
rect 365 1235 383 1251
rect 399 1235 417 1251
rect 433 1235 451 1251
rect 467 1235 485 1251
rect 501 1235 519 1251
rect 535 1235 553 1251
rect 569 1235 587 1251
rect 603 1235 621 1251
rect 637 1235 655 1251
rect 671 1235 689 1251
rect 705 1235 723 1251
rect 739 1235 757 1251
rect 773 1235 791 1251
rect 807 1235 825 1251
rect 841 1235 859 1251
rect 875 1235 893 1251
rect 909 1235 927 1251
rect 943 1235 961 1251
rect 977 1235 995 1251
rect 1011 1235 1029 1251
rect 1045 1235 1063 1251
rect 1079 1235 1097 1251
rect 1113 1235 1131 1251
rect 1147 1235 1165 1251
rect 1181 1235 1199 1251
rect 1215 1235 1233 1251
rect 1249 1235 1267 1251
rect 1283 1235 1301 1251
rect 1317 1235 1335 1251
rect 1351 1235 1369 1251
rect 1385 1235 1403 1251
rect 1419 1235 1437 1251
rect 1453 1235 1471 1251
rect 1487 1235 1505 1251
rect 1521 1235 1539 1251
rect 1555 1235 1573 1251
rect 1589 1235 1607 1251
rect 1623 1235 1641 1251
rect 1657 1235 1675 1251
rect 1691 1235 1709 1251
rect 1725 1235 1743 1251
rect 1759 1235 1774 1251
rect -1774 1225 1774 1235
rect -1774 1206 -1738 1225
rect -1774 1190 -1764 1206
rect -1748 1190 -1738 1206
rect -1774 1172 -1738 1190
rect -1774 1156 -1764 1172
rect -1748 1156 -1738 1172
rect -1774 1138 -1738 1156
rect -1774 1122 -1764 1138
rect -1748 1122 -1738 1138
rect 1738 1206 1774 1225
rect 1738 1190 1748 1206
rect 1764 1190 1774 1206
rect 1738 1172 1774 1190
rect 1738 1156 1748 1172
rect 1764 1156 1774 1172
rect 1738 1138 1774 1156
rect -1774 1104 -1738 1122
rect -1774 1088 -1764 1104
rect -1748 1088 -1738 1104
rect -1774 1070 -1738 1088
rect 1738 1122 1748 1138
rect 1764 1122 1774 1138
rect 1738 1104 1774 1122
rect 1738 1088 1748 1104
rect 1764 1088 1774 1104
rect 1738 1070 1774 1088
rect -1774 1054 -1764 1070
rect -1748 1054 -1738 1070
rect -1774 1036 -1738 1054
rect -1774 1020 -1764 1036
rect -1748 1020 -1738 1036
rect -1774 1002 -1738 1020
rect -1774 986 -1764 1002
rect -1748 986 -1738 1002
rect -1774 968 -1738 986
rect -1774 952 -1764 968
rect -1748 952 -1738 968
rect -1774 934 -1738 952
rect -1774 918 -1764 934
rect -1748 918 -1738 934
rect -1774 900 -1738 918
rect -1774 884 -1764 900
rect -1748 884 -1738 900
rect -1774 866 -1738 884
rect -1774 850 -1764 866
rect -1748 850 -1738 866
rect -1774 832 -1738 850
rect -1774 816 -1764 832
rect -1748 816 -1738 832
rect -1774 798 -1738 816
rect -1774 782 -1764 798
rect -1748 782 -1738 798
rect -1774 764 -1738 782
rect -1774 748 -1764 764
rect -1748 748 -1738 764
rect -1774 730 -1738 748
rect -1774 714 -1764 730
rect -1748 714 -1738 730
rect -1774 696 -1738 714
rect -1774 680 -1764 696
rect -1748 680 -1738 696
rect -1774 662 -1738 680
rect 1738 1054 1748 1070
rect 1764 1054 1774 1070
rect 1738 1036 1774 1054
rect 1738 1020 1748 1036
rect 1764 1020 1774 1036
rect 1738 1002 1774 1020
rect 1738 986 1748 1002
rect 1764 986 1774 1002
rect 1738 968 1774 986
rect 1738 952 1748 968
rect 1764 952 1774 968
rect 1738 934 1774 952
rect 1738 918 1748 934
rect 1764 918 1774 934
rect 1738 900 1774 918
rect 1738 884 1748 900
rect 1764 884 1774 900
rect 1738 866 1774 884
rect 1738 850 1748 866
rect 1764 850 1774 866
rect 1738 832 1774 850
rect 1738 816 1748 832
rect 1764 816 1774 832
rect 1738 798 1774 816
rect 1738 782 1748 798
rect 1764 782 1774 798
rect 1738 764 1774 782
rect 1738 748 1748 764
rect 1764 748 1774 764
rect 1738 730 1774 748
rect 1738 714 1748 730
rect 1764 714 1774 730
rect 1738 696 1774 714
rect 1738 680 1748 696
rect 1764 680 1774 696
rect -1774 646 -1764 662
rect -1748 646 -1738 662
rect 1738 662 1774 680
rect -1774 628 -1738 646
rect -1774 612 -1764 628
rect -1748 612 -1738 628
rect -1774 594 -1738 612
rect -1774 578 -1764 594
rect -1748 578 -1738 594
rect -1774 560 -1738 578
rect -1774 544 -1764 560
rect -1748 544 -1738 560
rect -1774 526 -1738 544
rect -1774 510 -1764 526
rect -1748 510 -1738 526
rect -1774 492 -1738 510
rect -1774 476 -1764 492
rect -1748 476 -1738 492
rect -1774 458 -1738 476
rect -1774 442 -1764 458
rect -1748 442 -1738 458
rect -1774 424 -1738 442
rect -1774 408 -1764 424
rect -1748 408 -1738 424
rect 1738 646 1748 662
rect 1764 646 1774 662
rect 1738 628 1774 646
rect 1738 612 1748 628
rect 1764 612 1774 628
rect 1738 594 1774 612
rect 1738 578 1748 594
rect 1764 578 1774 594
rect 1738 560 1774 578
rect 1738 544 1748 560
rect 1764 544 1774 560
rect 1738 526 1774 544
rect 1738 510 1748 526
rect 1764 510 1774 526
rect 1738 492 1774 510
rect 1738 476 1748 492
rect 1764 476 1774 492
rect 1738 458 1774 476
rect 1738 442 1748 458
rect 1764 442 1774 458
rect 1738 424 1774 442
rect -1774 390 -1738 408
rect 1738 408 1748 424
rect 1764 408 1774 424
rect -1774 374 -1764 390
rect -1748 374 -1738 390
rect -1774 356 -1738 374
rect -1774 340 -1764 356
rect -1748 340 -1738 356
rect -1774 322 -1738 340
rect -1774 306 -1764 322
rect -1748 306 -1738 322
rect -1774 288 -1738 306
rect -1774 272 -1764 288
rect -1748 272 -1738 288
rect -1774 254 -1738 272
rect -1774 238 -1764 254
rect -1748 238 -1738 254
rect -1774 220 -1738 238
rect -1774 204 -1764 220
rect -1748 204 -1738 220
rect -1774 186 -1738 204
rect -1774 170 -1764 186
rect -1748 170 -1738 186
rect -1774 152 -1738 170
rect -1774 136 -1764 152
rect -1748 136 -1738 152
rect -1774 118 -1738 136
rect -1774 102 -1764 118
rect -1748 102 -1738 118
rect -1774 84 -1738 102
rect -1774 68 -1764 84
rect -1748 68 -1738 84
rect -1774 50 -1738 68
rect -1774 34 -1764 50
rect -1748 34 -1738 50
rect -1774 16 -1738 34
rect -1774 0 -1764 16
rect -1748 0 -1738 16
rect 1738 390 1774 408
rect 1738 374 1748 390
rect 1764 374 1774 390
rect 1738 356 1774 374
rect 1738 340 1748 356
rect 1764 340 1774 356
rect 1738 322 1774 340
rect 1738 306 1748 322
rect 1764 306 1774 322
rect 1738 288 1774 306
rect 1738 272 1748 288
rect 1764 272 1774 288
rect 1738 254 1774 272
rect 1738 238 1748 254
rect 1764 238 1774 254
rect 1738 220 1774 238
rect 1738 204 1748 220
rect 1764 204 1774 220
rect 1738 186 1774 204
rect 1738 170 1748 186
rect 1764 170 1774 186
rect 1738 152 1774 170
rect 1738 136 1748 152
rect 1764 136 1774 152
rect 1738 118 1774 136
rect 1738 102 1748 118
rect 1764 102 1774 118
rect 1738 84 1774 102
rect 1738 68 1748 84
rect 1764 68 1774 84
rect 1738 50 1774 68
rect 1738 34 1748 50
rect 1764 34 1774 50
rect 1738 16 1774 34
rect 1738 0 1748 16
rect 1764 0 1774 16
rect -1774 -18 -1738 0
rect -1774 -34 -1764 -18
rect -1748 -34 -1738 -18
rect -1774 -52 -1738 -34
rect -1774 -68 -1764 -52
rect -1748 -68 -1738 -52
rect 1738 -18 1774 0
rect 1738 -34 1748 -18
rect 1764 -34 1774 -18
rect 1738 -52 1774 -34
rect -1774 -86 -1738 -68
rect -1774 -102 -1764 -86
rect -1748 -102 -1738 -86
rect -1774 -120 -1738 -102
rect -1774 -136 -1764 -120
rect -1748 -136 -1738 -120
rect -1774 -155 -1738 -136
rect 1738 -68 1748 -52
rect 1764 -68 1774 -52
rect 1738 -86 1774 -68
rect 1738 -102 1748 -86
rect 1764 -102 1774 -86
rect 1738 -120 1774 -102
rect 1738 -136 1748 -120
rect 1764 -136 1774 -120
rect 1738 -155 1774 -136
rect -1774 -165 1774 -155
rect -1774 -181 -1759 -165
rect -1743 -181 -1725 -165
rect -1709 -181 -1691 -165
rect -1675 -181 -1657 -165
rect -1641 -181 -1623 -165
rect -1607 -181 -1589 -165
rect -1573 -181 -1555 -165
rect -1539 -181 -1521 -165
rect -1505 -181 -1487 -165
rect -1471 -181 -1453 -165
rect -1437 -181 -1419 -165
rect -1403 -181 -1385 -165
rect -1369 -181 -1351 -165
rect -1335 -181 -1317 -165
rect -1301 -181 -1283 -165
rect -1267 -181 -1249 -165
rect -1233 -181 -1215 -165
rect -1199 -181 -1181 -165
rect -1165 -181 -1147 -165
rect -1131 -181 -1113 -165
rect -1097 -181 -1079 -165
rect -1063 -181 -1045 -165
rect -1029 -181 -1011 -165
rect -995 -181 -977 -165
rect -961 -181 -943 -165
rect -927 -181 -909 -165
rect -893 -181 -875 -165
rect -859 -181 -841 -165
rect -825 -181 -807 -165
rect -791 -181 -773 -165
rect -757 -181 -739 -165
rect -723 -181 -705 -165
rect -689 -181 -671 -165
rect -655 -181 -637 -165
rect -621 -181 -603 -165
rect -587 -181 -569 -165
rect -553 -181 -535 -165
rect -519 -181 -501 -165
rect -485 -181 -467 -165
rect -451 -181 -433 -165
rect -417 -181 -399 -165
rect -383 -181 -365 -165
rect -349 -181 -331 -165
rect -315 -181 -297 -165
rect -281 -181 -263 -165
rect -247 -181 -229 -165
rect -213 -181 -195 -165
rect -179 -181 -161 -165
rect -145 -181 -127 -165
rect -111 -181 -93 -165
rect -77 -181 -59 -165
rect -43 -181 -25 -165
rect -9 -181 9 -165
rect 25 -181 43 -165
rect 59 -181 77 -165
rect 93 -181 111 -165
rect 127 -181 145 -165
rect 161 -181 179 -165
rect 195 -181 213 -165
rect 229 -181 247 -165
rect 263 -181 281 -165
rect 297 -181 315 -165
rect 331 -181 349 -165
rect 365 -181 383 -165
rect 399 -181 417 -165
rect 433 -181 451 -165
rect 467 -181 485 -165
rect 501 -181 519 -165
rect 535 -181 553 -165
rect 569 -181 587 -165
rect 603 -181 621 -165
rect 637 -181 655 -165
rect 671 -181 689 -165
rect 705 -181 723 -165
rect 739 -181 757 -165
rect 773 -181 791 -165
rect 807 -181 825 -165
rect 841 -181 859 -165
rect 875 -181 893 -165
rect 909 -181 927 -165
rect 943 -181 961 -165
rect 977 -181 995 -165
rect 1011 -181 1029 -165
rect 1045 -181 1063 -165
rect 1079 -181 1097 -165
rect 1113 -181 1131 -165
rect 1147 -181 1165 -165
rect 1181 -181 1199 -165
rect 1215 -181 1233 -165
rect 1249 -181 1267 -165
rect 1283 -181 1301 -165
rect 1317 -181 1335 -165
rect 1351 -181 1369 -165
rect 1385 -181 1403 -165
rect 1419 -181 1437 -165
rect 1453 -181 1471 -165
rect 1487 -181 1505 -165
rect 1521 -181 1539 -165
rect 1555 -181 1573 -165
rect 1589 -181 1607 -165
rect 1623 -181 1641 -165
rect 1657 -181 1675 -165
rect 1691 -181 1709 -165
rect 1725 -181 1743 -165
rect 1759 -181 1774 -165
rect -1774 -191 1774 -181
<< psubdiffcont >>
rect -1759 1235 -1743 1251
rect -1725 1235 -1709 1251
rect -1691 1235 -1675 1251
rect -1657 1235 -1641 1251
rect -1623 1235 -1607 1251
rect -1589 1235 -1573 1251
rect -1555 1235 -1539 1251
rect -1521 1235 -1505 1251
rect -1487 1235 -1471 1251
rect -1453 1235 -1437 1251
rect -1419 1235 -1403 1251
rect -1385 1235 -1369 1251
rect -1351 1235 -1335 1251
rect -1317 1235 -1301 1251
rect -1283 1235 -1267 1251
rect -1249 1235 -1233 1251
rect -1215 1235 -1199 1251
rect -1181 1235 -1165 1251
rect -1147 1235 -1131 1251
rect -1113 1235 -1097 1251
rect -1079 1235 -1063 1251
rect -1045 1235 -1029 1251
rect -1011 1235 -995 1251
rect -977 1235 -961 1251
rect -943 1235 -927 1251
rect -909 1235 -893 1251
rect -875 1235 -859 1251
rect -841 1235 -825 1251
rect -807 1235 -791 1251
rect -773 1235 -757 1251
rect -739 1235 -723 1251
rect -705 1235 -689 1251
rect -671 1235 -655 1251
rect -637 1235 -621 1251
rect -603 1235 -587 1251
rect -569 1235 -553 1251
rect -535 1235 -519 1251
rect -501 1235 -485 1251
rect -467 1235 -451 1251
rect -433 1235 -417 1251
rect -399 1235 -383 1251
rect -365 1235 -349 1251
rect -331 1235 -315 1251
rect -297 1235 -281 1251
rect -263 1235 -247 1251
rect -229 1235 -213 1251
rect -195 1235 -179 1251
rect -161 1235 -145 1251
rect -127 1235 -111 1251
rect -93 1235 -77 1251
rect -59 1235 -43 1251
rect -25 1235 -9 1251
rect 9 1235 25 1251
rect 43 1235 59 1251
rect 77 1235 93 1251
rect 111 1235 127 1251
rect 145 1235 161 1251
rect 179 1235 195 1251
rect 213 1235 229 1251
rect 247 1235 263 1251
rect 281 1235 297 1251
rect 315 1235 331 1251
rect 349 1235 365 1251
rect 383 1235 399 1251
rect 417 1235 433 1251
rect 451 1235 467 1251
rect 485 1235 501 1251
rect 519 1235 535 1251
rect 553 1235 569 1251
rect 587 1235 603 1251
rect 621 1235 637 1251
rect 655 1235 671 1251
rect 689 1235 705 1251
rect 723 1235 739 1251
rect 757 1235 773 1251
rect 791 1235 807 1251
rect 825 1235 841 1251
rect 859 1235 875 1251
rect 893 1235 909 1251
rect 927 1235 943 1251
rect 961 1235 977 1251
rect 995 1235 1011 1251
rect 1029 1235 1045 1251
rect 1063 1235 1079 1251
rect 1097 1235 1113 1251
rect 1131 1235 1147 1251
rect 1165 1235 1181 1251
rect 1199 1235 1215 1251
rect 1233 1235 1249 1251
rect 1267 1235 1283 1251
rect 1301 1235 1317 1251
rect 1335 1235 1351 1251
rect 1369 1235 1385 1251
rect 1403 1235 1419 1251
rect 1437 1235 1453 1251
rect 1471 1235 1487 1251
rect 1505 1235 1521 1251
rect 1539 1235 1555 1251
rect 1573 1235 1589 1251
rect 1607 1235 1623 1251
rect 1641 1235 1657 1251
rect 1675 1235 1691 1251
rect 1709 1235 1725 1251
rect 1743 1235 1759 1251
rect -1764 1190 -1748 1206
rect -1764 1156 -1748 1172
rect -1764 1122 -1748 1138
rect 1748 1190 1764 1206
rect 1748 1156 1764 1172
rect -1764 1088 -1748 1104
rect 1748 1122 1764 1138
rect 1748 1088 1764 1104
rect -1764 1054 -1748 1070
rect -1764 1020 -1748 1036
rect -1764 986 -1748 1002
rect -1764 952 -1748 968
rect -1764 918 -1748 934
rect -1764 884 -1748 900
rect -1764 850 -1748 866
rect -1764 816 -1748 832
rect -1764 782 -1748 798
rect -1764 748 -1748 764
rect -1764 714 -1748 730
rect -1764 680 -1748 696
rect 1748 1054 1764 1070
rect 1748 1020 1764 1036
rect 1748 986 1764 1002
rect 1748 952 1764 968
rect 1748 918 1764 934
rect 1748 884 1764 900
rect 1748 850 1764 866
rect 1748 816 1764 832
rect 1748 782 1764 798
rect 1748 748 1764 764
rect 1748 714 1764 730
rect 1748 680 1764 696
rect -1764 646 -1748 662
rect -1764 612 -1748 628
rect -1764 578 -1748 594
rect -1764 544 -1748 560
rect -1764 510 -1748 526
rect -1764 476 -1748 492
rect -1764 442 -1748 458
rect -1764 408 -1748 424
rect 1748 646 1764 662
rect 1748 612 1764 628
rect 1748 578 1764 594
rect 1748 544 1764 560
rect 1748 510 1764 526
rect 1748 476 1764 492
rect 1748 442 1764 458
rect 1748 408 1764 424
rect -1764 374 -1748 390
rect -1764 340 -1748 356
rect -1764 306 -1748 322
rect -1764 272 -1748 288
rect -1764 238 -1748 254
rect -1764 204 -1748 220
rect -1764 170 -1748 186
rect -1764 136 -1748 152
rect -1764 102 -1748 118
rect -1764 68 -1748 84
rect -1764 34 -1748 50
rect -1764 0 -1748 16
rect 1748 374 1764 390
rect 1748 340 1764 356
rect 1748 306 1764 322
rect 1748 272 1764 288
rect 1748 238 1764 254
rect 1748 204 1764 220
rect 1748 170 1764 186
rect 1748 136 1764 152
rect 1748 102 1764 118
rect 1748 68 1764 84
rect 1748 34 1764 50
rect 1748 0 1764 16
rect -1764 -34 -1748 -18
rect -1764 -68 -1748 -52
rect 1748 -34 1764 -18
rect -1764 -102 -1748 -86
rect -1764 -136 -1748 -120
rect 1748 -68 1764 -52
rect 1748 -102 1764 -86
rect 1748 -136 1764 -120
rect -1759 -181 -1743 -165
rect -1725 -181 -1709 -165
rect -1691 -181 -1675 -165
rect -1657 -181 -1641 -165
rect -1623 -181 -1607 -165
rect -1589 -181 -1573 -165
rect -1555 -181 -1539 -165
rect -1521 -181 -1505 -165
rect -1487 -181 -1471 -165
rect -1453 -181 -1437 -165
rect -1419 -181 -1403 -165
rect -1385 -181 -1369 -165
rect -1351 -181 -1335 -165
rect -1317 -181 -1301 -165
rect -1283 -181 -1267 -165
rect -1249 -181 -1233 -165
rect -1215 -181 -1199 -165
rect -1181 -181 -1165 -165
rect -1147 -181 -1131 -165
rect -1113 -181 -1097 -165
rect -1079 -181 -1063 -165
rect -1045 -181 -1029 -165
rect -1011 -181 -995 -165
rect -977 -181 -961 -165
rect -943 -181 -927 -165
rect -909 -181 -893 -165
rect -875 -181 -859 -165
rect -841 -181 -825 -165
rect -807 -181 -791 -165
rect -773 -181 -757 -165
rect -739 -181 -723 -165
rect -705 -181 -689 -165
rect -671 -181 -655 -165
rect -637 -181 -621 -165
rect -603 -181 -587 -165
rect -569 -181 -553 -165
rect -535 -181 -519 -165
rect -501 -181 -485 -165
rect -467 -181 -451 -165
rect -433 -181 -417 -165
rect -399 -181 -383 -165
rect -365 -181 -349 -165
rect -331 -181 -315 -165
rect -297 -181 -281 -165
rect -263 -181 -247 -165
rect -229 -181 -213 -165
rect -195 -181 -179 -165
rect -161 -181 -145 -165
rect -127 -181 -111 -165
rect -93 -181 -77 -165
rect -59 -181 -43 -165
rect -25 -181 -9 -165
rect 9 -181 25 -165
rect 43 -181 59 -165
rect 77 -181 93 -165
rect 111 -181 127 -165
rect 145 -181 161 -165
rect 179 -181 195 -165
rect 213 -181 229 -165
rect 247 -181 263 -165
rect 281 -181 297 -165
rect 315 -181 331 -165
rect 349 -181 365 -165
rect 383 -181 399 -165
rect 417 -181 433 -165
rect 451 -181 467 -165
rect 485 -181 501 -165
rect 519 -181 535 -165
rect 553 -181 569 -165
rect 587 -181 603 -165
rect 621 -181 637 -165
rect 655 -181 671 -165
rect 689 -181 705 -165
rect 723 -181 739 -165
rect 757 -181 773 -165
rect 791 -181 807 -165
rect 825 -181 841 -165
rect 859 -181 875 -165
rect 893 -181 909 -165
rect 927 -181 943 -165
rect 961 -181 977 -165
rect 995 -181 1011 -165
rect 1029 -181 1045 -165
rect 1063 -181 1079 -165
rect 1097 -181 1113 -165
rect 1131 -181 1147 -165
rect 1165 -181 1181 -165
rect 1199 -181 1215 -165
rect 1233 -181 1249 -165
rect 1267 -181 1283 -165
rect 1301 -181 1317 -165
rect 1335 -181 1351 -165
rect 1369 -181 1385 -165
rect 1403 -181 1419 -165
rect 1437 -181 1453 -165
rect 1471 -181 1487 -165
rect 1505 -181 1521 -165
rect 1539 -181 1555 -165
rect 1573 -181 1589 -165
rect 1607 -181 1623 -165
rect 1641 -181 1657 -165
rect 1675 -181 1691 -165
rect 1709 -181 1725 -165
rect 1743 -181 1759 -165
<< poly >>
rect -1443 1118 -971 1125
rect -1443 1102 -1436 1118
rect -1420 1102 -971 1118
rect -1443 1095 -971 1102
rect -1409 1070 -1209 1095
rect -1171 1070 -971 1095
rect -933 1118 -495 1125
rect -933 1102 -722 1118
rect -706 1102 -495 1118
rect -933 1095 -495 1102
rect -933 1070 -733 1095
rect -695 1070 -495 1095
rect -457 1118 -19 1125
rect -457 1102 -246 1118
rect -230 1102 -19 1118
rect -457 1095 -19 1102
rect -457 1070 -257 1095
rect -219 1070 -19 1095
rect 19 1118 457 1125
rect 19 1102 230 1118
rect 246 1102 457 1118
rect 19 1095 457 1102
rect 19 1070 219 1095
rect 257 1070 457 1095
rect 495 1118 933 1125
rect 495 1102 706 1118
rect 722 1102 933 1118
rect 495 1095 933 1102
rect 495 1070 695 1095
rect 733 1070 933 1095
rect 971 1118 1443 1125
rect 971 1102 1420 1118
rect 1436 1102 1443 1118
rect 971 1095 1443 1102
rect 971 1070 1171 1095
rect 1209 1070 1409 1095
rect -1409 652 -1209 670
rect -1171 652 -971 670
rect -933 652 -733 670
rect -695 652 -495 670
rect -457 652 -257 670
rect -219 652 -19 670
rect 19 652 219 670
rect 257 652 457 670
rect 495 652 695 670
rect 733 652 933 670
rect 971 652 1171 670
rect 1209 652 1409 670
rect -1409 400 -1209 418
rect -1171 400 -971 418
rect -933 400 -733 418
rect -695 400 -495 418
rect -457 400 -257 418
rect -219 400 -19 418
rect 19 400 219 418
rect 257 400 457 418
rect 495 400 695 418
rect 733 400 933 418
rect 971 400 1171 418
rect 1209 400 1409 418
rect -1409 -25 -1209 0
rect -1171 -25 -971 0
rect -1443 -32 -971 -25
rect -1443 -48 -1436 -32
rect -1420 -48 -971 -32
rect -1443 -55 -971 -48
rect -933 -25 -733 0
rect -695 -25 -495 0
rect -933 -32 -495 -25
rect -933 -48 -722 -32
rect -706 -48 -495 -32
rect -933 -55 -495 -48
rect -457 -25 -257 0
rect -219 -25 -19 0
rect -457 -32 -19 -25
rect -457 -48 -246 -32
rect -230 -48 -19 -32
rect -457 -55 -19 -48
rect 19 -25 219 0
rect 257 -25 457 0
rect 19 -32 457 -25
rect 19 -48 230 -32
rect 246 -48 457 -32
rect 19 -55 457 -48
rect 495 -25 695 0
rect 733 -25 933 0
rect 495 -32 933 -25
rect 495 -48 706 -32
rect 722 -48 933 -32
rect 495 -55 933 -48
rect 971 -25 1171 0
rect 1209 -25 1409 0
rect 971 -32 1443 -25
rect 971 -48 1420 -32
rect 1436 -48 1443 -32
rect 971 -55 1443 -48
<< polycont >>
rect -1436 1102 -1420 1118
rect -722 1102 -706 1118
rect -246 1102 -230 1118
rect 230 1102 246 1118
rect 706 1102 722 1118
rect 1420 1102 1436 1118
rect -1436 -48 -1420 -32
rect -722 -48 -706 -32
rect -246 -48 -230 -32
rect 230 -48 246 -32
rect 706 -48 722 -32
rect 1420 -48 1436 -32
<< metal1 >>
rect -1774 1251 1774 1261
rect -1774 1235 -1759 1251
rect -1743 1235 -1725 1251
rect -1709 1235 -1691 1251
rect -1675 1235 -1657 1251
rect -1641 1235 -1623 1251
rect -1607 1235 -1589 1251
rect -1573 1235 -1555 1251
rect -1539 1235 -1521 1251
rect -1505 1235 -1487 1251
rect -1471 1235 -1453 1251
rect -1437 1235 -1419 1251
rect -1403 1235 -1385 1251
rect -1369 1235 -1351 1251
rect -1335 1235 -1317 1251
rect -1301 1235 -1283 1251
rect -1267 1235 -1249 1251
rect -1233 1235 -1215 1251
rect -1199 1235 -1181 1251
rect -1165 1235 -1147 1251
rect -1131 1235 -1113 1251
rect -1097 1235 -1079 1251
rect -1063 1235 -1045 1251
rect -1029 1235 -1011 1251
rect -995 1235 -977 1251
rect -961 1235 -943 1251
rect -927 1235 -909 1251
rect -893 1235 -875 1251
rect -859 1235 -841 1251
rect -825 1235 -807 1251
rect -791 1235 -773 1251
rect -757 1235 -739 1251
rect -723 1235 -705 1251
rect -689 1235 -671 1251
rect -655 1235 -637 1251
rect -621 1235 -603 1251
rect -587 1235 -569 1251
rect -553 1235 -535 1251
rect -519 1235 -501 1251
rect -485 1235 -467 1251
rect -451 1235 -433 1251
rect -417 1235 -399 1251
rect -383 1235 -365 1251
rect -349 1235 -331 1251
rect -315 1235 -297 1251
rect -281 1235 -263 1251
rect -247 1235 -229 1251
rect -213 1235 -195 1251
rect -179 1235 -161 1251
rect -145 1235 -127 1251
rect -111 1235 -93 1251
rect -77 1235 -59 1251
rect -43 1235 -25 1251
rect -9 1235 9 1251
rect 25 1235 43 1251
rect 59 1235 77 1251
rect 93 1235 111 1251
rect 127 1235 145 1251
rect 161 1235 179 1251
rect 195 1235 213 1251
rect 229 1235 247 1251
rect 263 1235 281 1251
rect 297 1235 315 1251
rect 331 1235 349 1251
rect 365 1235 383 1251
rect 399 1235 417 1251
rect 433 1235 451 1251
rect 467 1235 485 1251
rect 501 1235 519 1251
rect 535 1235 553 1251
rect 569 1235 587 1251
rect 603 1235 621 1251
rect 637 1235 655 1251
rect 671 1235 689 1251
rect 705 1235 723 1251
rect 739 1235 757 1251
rect 773 1235 791 1251
rect 807 1235 825 1251
rect 841 1235 859 1251
rect 875 1235 893 1251
rect 909 1235 927 1251
rect 943 1235 961 1251
rect 977 1235 995 1251
rect 1011 1235 1029 1251
rect 1045 1235 1063 1251
rect 1079 1235 1097 1251
rect 1113 1235 1131 1251
rect 1147 1235 1165 1251
rect 1181 1235 1199 1251
rect 1215 1235 1233 1251
rect 1249 1235 1267 1251
rect 1283 1235 1301 1251
rect 1317 1235 1335 1251
rect 1351 1235 1369 1251
rect 1385 1235 1403 1251
rect 1419 1235 1437 1251
rect 1453 1235 1471 1251
rect 1487 1235 1505 1251
rect 1521 1235 1539 1251
rect 1555 1235 1573 1251
rect 1589 1235 1607 1251
rect 1623 1235 1641 1251
rect 1657 1235 1675 1251
rect 1691 1235 1709 1251
rect 1725 1235 1743 1251
rect 1759 1235 1774 1251
rect -1774 1225 1774 1235
rect -1774 1206 -1738 1225
rect -1774 1190 -1764 1206
rect -1748 1190 -1738 1206
rect -1774 1172 -1738 1190
rect 1738 1206 1774 1225
rect 1738 1190 1748 1206
rect 1764 1190 1774 1206
rect -1774 1156 -1764 1172
rect -1748 1156 -1738 1172
rect -1774 1138 -1738 1156
rect -1774 1122 -1764 1138
rect -1748 1122 -1738 1138
rect -725 1180 -703 1185
rect -725 1160 -724 1180
rect -704 1160 -703 1180
rect -1774 1104 -1738 1122
rect -1774 1088 -1764 1104
rect -1748 1088 -1738 1104
rect -1774 1070 -1738 1088
rect -1774 1054 -1764 1070
rect -1748 1054 -1738 1070
rect -1774 1036 -1738 1054
rect -1774 1020 -1764 1036
rect -1748 1020 -1738 1036
rect -1774 1002 -1738 1020
rect -1774 986 -1764 1002
rect -1748 986 -1738 1002
rect -1774 968 -1738 986
rect -1774 952 -1764 968
rect -1748 952 -1738 968
rect -1774 934 -1738 952
rect -1774 918 -1764 934
rect -1748 918 -1738 934
rect -1774 900 -1738 918
rect -1774 884 -1764 900
rect -1748 884 -1738 900
rect -1774 866 -1738 884
rect -1774 850 -1764 866
rect -1748 850 -1738 866
rect -1774 832 -1738 850
rect -1774 816 -1764 832
rect -1748 816 -1738 832
rect -1774 798 -1738 816
rect -1774 782 -1764 798
rect -1748 782 -1738 798
rect -1774 764 -1738 782
rect -1774 748 -1764 764
rect -1748 748 -1738 764
rect -1774 730 -1738 748
rect -1774 714 -1764 730
rect -1748 714 -1738 730
rect -1774 696 -1738 714
rect -1774 680 -1764 696
rect -1748 680 -1738 696
rect -1774 662 -1738 680
rect -1439 1118 -1417 1123
rect -1439 1102 -1436 1118
rect -1420 1102 -1417 1118
rect -1439 1063 -1417 1102
rect -725 1118 -703 1160
rect -725 1102 -722 1118
rect -706 1102 -703 1118
rect -725 1097 -703 1102
rect -249 1180 -227 1185
rect -249 1160 -248 1180
rect -228 1160 -227 1180
rect -249 1118 -227 1160
rect -249 1102 -246 1118
rect -230 1102 -227 1118
rect -249 1097 -227 1102
rect 227 1180 249 1185
rect 227 1160 228 1180
rect 248 1160 249 1180
rect 227 1118 249 1160
rect 227 1102 230 1118
rect 246 1102 249 1118
rect 227 1097 249 1102
rect 703 1180 725 1185
rect 703 1160 704 1180
rect 724 1160 725 1180
rect 703 1118 725 1160
rect 1738 1172 1774 1190
rect 1738 1156 1748 1172
rect 1764 1156 1774 1172
rect 1738 1138 1774 1156
rect 703 1102 706 1118
rect 722 1102 725 1118
rect 703 1097 725 1102
rect 1417 1118 1439 1123
rect 1417 1102 1420 1118
rect 1436 1102 1439 1118
rect -1439 1058 -1436 1063
rect -1420 1058 -1417 1063
rect -1439 682 -1438 1058
rect -1418 682 -1417 1058
rect -1439 677 -1436 682
rect -1420 677 -1417 682
rect -1439 672 -1417 677
rect -1201 1063 -1179 1068
rect -1201 1058 -1198 1063
rect -1182 1058 -1179 1063
rect -1201 682 -1200 1058
rect -1180 682 -1179 1058
rect -1201 677 -1198 682
rect -1182 677 -1179 682
rect -1201 672 -1179 677
rect -963 1063 -941 1068
rect -963 1058 -960 1063
rect -944 1058 -941 1063
rect -963 682 -962 1058
rect -942 682 -941 1058
rect -963 677 -960 682
rect -944 677 -941 682
rect -963 672 -941 677
rect -725 1063 -703 1068
rect -725 677 -722 1063
rect -706 677 -703 1063
rect -1774 646 -1764 662
rect -1748 646 -1738 662
rect -1774 628 -1738 646
rect -1774 612 -1764 628
rect -1748 612 -1738 628
rect -1774 594 -1738 612
rect -1774 578 -1764 594
rect -1748 578 -1738 594
rect -1774 560 -1738 578
rect -1774 544 -1764 560
rect -1748 544 -1738 560
rect -725 635 -703 677
rect -487 1063 -465 1068
rect -487 1058 -484 1063
rect -468 1058 -465 1063
rect -487 682 -486 1058
rect -466 682 -465 1058
rect -487 677 -484 682
rect -468 677 -465 682
rect -487 672 -465 677
rect -249 1063 -227 1068
rect -249 677 -246 1063
rect -230 677 -227 1063
rect -725 615 -724 635
rect -704 615 -703 635
rect -725 550 -703 615
rect -249 575 -227 677
rect -11 1063 11 1068
rect -11 1058 -8 1063
rect 8 1058 11 1063
rect -11 682 -10 1058
rect 10 682 11 1058
rect -11 677 -8 682
rect 8 677 11 682
rect -11 672 11 677
rect 227 1063 249 1068
rect 227 677 230 1063
rect 246 677 249 1063
rect -249 555 -248 575
rect -228 555 -227 575
rect -249 550 -227 555
rect 227 575 249 677
rect 465 1063 487 1068
rect 465 1058 468 1063
rect 484 1058 487 1063
rect 465 682 466 1058
rect 486 682 487 1058
rect 465 677 468 682
rect 484 677 487 682
rect 465 672 487 677
rect 703 1063 725 1068
rect 703 677 706 1063
rect 722 677 725 1063
rect 227 555 228 575
rect 248 555 249 575
rect 227 550 249 555
rect 703 635 725 677
rect 941 1063 963 1068
rect 941 1058 944 1063
rect 960 1058 963 1063
rect 941 682 942 1058
rect 962 682 963 1058
rect 941 677 944 682
rect 960 677 963 682
rect 941 672 963 677
rect 1179 1063 1201 1068
rect 1179 1058 1182 1063
rect 1198 1058 1201 1063
rect 1179 682 1180 1058
rect 1200 682 1201 1058
rect 1179 677 1182 682
rect 1198 677 1201 682
rect 1179 672 1201 677
rect 1417 1063 1439 1102
rect 1417 1058 1420 1063
rect 1436 1058 1439 1063
rect 1417 682 1418 1058
rect 1438 682 1439 1058
rect 1417 677 1420 682
rect 1436 677 1439 682
rect 1417 672 1439 677
rect 1738 1122 1748 1138
rect 1764 1122 1774 1138
rect 1738 1104 1774 1122
rect 1738 1088 1748 1104
rect 1764 1088 1774 1104
rect 1738 1070 1774 1088
rect 1738 1054 1748 1070
rect 1764 1054 1774 1070
rect 1738 1036 1774 1054
rect 1738 1020 1748 1036
rect 1764 1020 1774 1036
rect 1738 1002 1774 1020
rect 1738 986 1748 1002
rect 1764 986 1774 1002
rect 1738 968 1774 986
rect 1738 952 1748 968
rect 1764 952 1774 968
rect 1738 934 1774 952
rect 1738 918 1748 934
rect 1764 918 1774 934
rect 1738 900 1774 918
rect 1738 884 1748 900
rect 1764 884 1774 900
rect 1738 866 1774 884
rect 1738 850 1748 866
rect 1764 850 1774 866
rect 1738 832 1774 850
rect 1738 816 1748 832
rect 1764 816 1774 832
rect 1738 798 1774 816
rect 1738 782 1748 798
rect 1764 782 1774 798
rect 1738 764 1774 782
rect 1738 748 1748 764
rect 1764 748 1774 764
rect 1738 730 1774 748
rect 1738 714 1748 730
rect 1764 714 1774 730
rect 1738 696 1774 714
rect 1738 680 1748 696
rect 1764 680 1774 696
rect 703 615 704 635
rect 724 615 725 635
rect 703 550 725 615
rect 1738 662 1774 680
rect 1738 646 1748 662
rect 1764 646 1774 662
rect 1738 628 1774 646
rect 1738 612 1748 628
rect 1764 612 1774 628
rect 1738 594 1774 612
rect 1738 578 1748 594
rect 1764 578 1774 594
rect 1738 560 1774 578
rect -1774 526 -1738 544
rect -1774 510 -1764 526
rect -1748 510 -1738 526
rect 1738 544 1748 560
rect 1764 544 1774 560
rect 1738 526 1774 544
rect -1774 492 -1738 510
rect -1774 476 -1764 492
rect -1748 476 -1738 492
rect -1774 458 -1738 476
rect -1774 442 -1764 458
rect -1748 442 -1738 458
rect -1774 424 -1738 442
rect -1774 408 -1764 424
rect -1748 408 -1738 424
rect -1774 390 -1738 408
rect -725 455 -703 520
rect -725 435 -724 455
rect -704 435 -703 455
rect -1774 374 -1764 390
rect -1748 374 -1738 390
rect -1774 356 -1738 374
rect -1774 340 -1764 356
rect -1748 340 -1738 356
rect -1774 322 -1738 340
rect -1774 306 -1764 322
rect -1748 306 -1738 322
rect -1774 288 -1738 306
rect -1774 272 -1764 288
rect -1748 272 -1738 288
rect -1774 254 -1738 272
rect -1774 238 -1764 254
rect -1748 238 -1738 254
rect -1774 220 -1738 238
rect -1774 204 -1764 220
rect -1748 204 -1738 220
rect -1774 186 -1738 204
rect -1774 170 -1764 186
rect -1748 170 -1738 186
rect -1774 152 -1738 170
rect -1774 136 -1764 152
rect -1748 136 -1738 152
rect -1774 118 -1738 136
rect -1774 102 -1764 118
rect -1748 102 -1738 118
rect -1774 84 -1738 102
rect -1774 68 -1764 84
rect -1748 68 -1738 84
rect -1774 50 -1738 68
rect -1774 34 -1764 50
rect -1748 34 -1738 50
rect -1774 16 -1738 34
rect -1774 0 -1764 16
rect -1748 0 -1738 16
rect -1774 -18 -1738 0
rect -1774 -34 -1764 -18
rect -1748 -34 -1738 -18
rect -1774 -52 -1738 -34
rect -1774 -68 -1764 -52
rect -1748 -68 -1738 -52
rect -1439 393 -1417 398
rect -1439 388 -1436 393
rect -1420 388 -1417 393
rect -1439 12 -1438 388
rect -1418 12 -1417 388
rect -1439 7 -1436 12
rect -1420 7 -1417 12
rect -1439 -32 -1417 7
rect -1201 393 -1179 398
rect -1201 388 -1198 393
rect -1182 388 -1179 393
rect -1201 12 -1200 388
rect -1180 12 -1179 388
rect -1201 7 -1198 12
rect -1182 7 -1179 12
rect -1201 2 -1179 7
rect -963 393 -941 398
rect -963 388 -960 393
rect -944 388 -941 393
rect -963 12 -962 388
rect -942 12 -941 388
rect -963 7 -960 12
rect -944 7 -941 12
rect -963 2 -941 7
rect -725 393 -703 435
rect -249 515 -227 520
rect -249 495 -248 515
rect -228 495 -227 515
rect -725 7 -722 393
rect -706 7 -703 393
rect -725 2 -703 7
rect -487 393 -465 398
rect -487 388 -484 393
rect -468 388 -465 393
rect -487 12 -486 388
rect -466 12 -465 388
rect -487 7 -484 12
rect -468 7 -465 12
rect -487 2 -465 7
rect -249 393 -227 495
rect 227 515 249 520
rect 227 495 228 515
rect 248 495 249 515
rect -249 7 -246 393
rect -230 7 -227 393
rect -249 2 -227 7
rect -11 393 11 398
rect -11 388 -8 393
rect 8 388 11 393
rect -11 12 -10 388
rect 10 12 11 388
rect -11 7 -8 12
rect 8 7 11 12
rect -11 2 11 7
rect 227 393 249 495
rect 703 455 725 520
rect 703 435 704 455
rect 724 435 725 455
rect 227 7 230 393
rect 246 7 249 393
rect 227 2 249 7
rect 465 393 487 398
rect 465 388 468 393
rect 484 388 487 393
rect 465 12 466 388
rect 486 12 487 388
rect 465 7 468 12
rect 484 7 487 12
rect 465 2 487 7
rect 703 393 725 435
rect 1738 510 1748 526
rect 1764 510 1774 526
rect 1738 492 1774 510
rect 1738 476 1748 492
rect 1764 476 1774 492
rect 1738 458 1774 476
rect 1738 442 1748 458
rect 1764 442 1774 458
rect 1738 424 1774 442
rect 1738 408 1748 424
rect 1764 408 1774 424
rect 703 7 706 393
rect 722 7 725 393
rect 703 2 725 7
rect 941 393 963 398
rect 941 388 944 393
rect 960 388 963 393
rect 941 12 942 388
rect 962 12 963 388
rect 941 7 944 12
rect 960 7 963 12
rect 941 2 963 7
rect 1179 393 1201 398
rect 1179 388 1182 393
rect 1198 388 1201 393
rect 1179 12 1180 388
rect 1200 12 1201 388
rect 1179 7 1182 12
rect 1198 7 1201 12
rect 1179 2 1201 7
rect 1417 393 1439 398
rect 1417 388 1420 393
rect 1436 388 1439 393
rect 1417 12 1418 388
rect 1438 12 1439 388
rect 1417 7 1420 12
rect 1436 7 1439 12
rect -1439 -48 -1436 -32
rect -1420 -48 -1417 -32
rect -1439 -53 -1417 -48
rect -725 -32 -703 -27
rect -725 -48 -722 -32
rect -706 -48 -703 -32
rect -1774 -86 -1738 -68
rect -1774 -102 -1764 -86
rect -1748 -102 -1738 -86
rect -1774 -120 -1738 -102
rect -725 -90 -703 -48
rect -725 -110 -724 -90
rect -704 -110 -703 -90
rect -725 -115 -703 -110
rect -249 -32 -227 -27
rect -249 -48 -246 -32
rect -230 -48 -227 -32
rect -249 -90 -227 -48
rect -249 -110 -248 -90
rect -228 -110 -227 -90
rect -249 -115 -227 -110
rect 227 -32 249 -27
rect 227 -48 230 -32
rect 246 -48 249 -32
rect 227 -90 249 -48
rect 227 -110 228 -90
rect 248 -110 249 -90
rect 227 -115 249 -110
rect 703 -32 725 -27
rect 703 -48 706 -32
rect 722 -48 725 -32
rect 703 -90 725 -48
rect 1417 -32 1439 7
rect 1417 -48 1420 -32
rect 1436 -48 1439 -32
rect 1417 -53 1439 -48
rect 1738 390 1774 408
rect 1738 374 1748 390
rect 1764 374 1774 390
rect 1738 356 1774 374
rect 1738 340 1748 356
rect 1764 340 1774 356
rect 1738 322 1774 340
rect 1738 306 1748 322
rect 1764 306 1774 322
rect 1738 288 1774 306
rect 1738 272 1748 288
rect 1764 272 1774 288
rect 1738 254 1774 272
rect 1738 238 1748 254
rect 1764 238 1774 254
rect 1738 220 1774 238
rect 1738 204 1748 220
rect 1764 204 1774 220
rect 1738 186 1774 204
rect 1738 170 1748 186
rect 1764 170 1774 186
rect 1738 152 1774 170
rect 1738 136 1748 152
rect 1764 136 1774 152
rect 1738 118 1774 136
rect 1738 102 1748 118
rect 1764 102 1774 118
rect 1738 84 1774 102
rect 1738 68 1748 84
rect 1764 68 1774 84
rect 1738 50 1774 68
rect 1738 34 1748 50
rect 1764 34 1774 50
rect 1738 16 1774 34
rect 1738 0 1748 16
rect 1764 0 1774 16
rect 1738 -18 1774 0
rect 1738 -34 1748 -18
rect 1764 -34 1774 -18
rect 1738 -52 1774 -34
rect 703 -110 704 -90
rect 724 -110 725 -90
rect 703 -115 725 -110
rect 1738 -68 1748 -52
rect 1764 -68 1774 -52
rect 1738 -86 1774 -68
rect 1738 -102 1748 -86
rect 1764 -102 1774 -86
rect -1774 -136 -1764 -120
rect -1748 -136 -1738 -120
rect -1774 -155 -1738 -136
rect 1738 -120 1774 -102
rect 1738 -136 1748 -120
rect 1764 -136 1774 -120
rect 1738 -155 1774 -136
rect -1774 -165 1774 -155
rect -1774 -181 -1759 -165
rect -1743 -181 -1725 -165
rect -1709 -181 -1691 -165
rect -1675 -181 -1657 -165
rect -1641 -181 -1623 -165
rect -1607 -181 -1589 -165
rect -1573 -181 -1555 -165
rect -1539 -181 -1521 -165
rect -1505 -181 -1487 -165
rect -1471 -181 -1453 -165
rect -1437 -181 -1419 -165
rect -1403 -181 -1385 -165
rect -1369 -181 -1351 -165
rect -1335 -181 -1317 -165
rect -1301 -181 -1283 -165
rect -1267 -181 -1249 -165
rect -1233 -181 -1215 -165
rect -1199 -181 -1181 -165
rect -1165 -181 -1147 -165
rect -1131 -181 -1113 -165
rect -1097 -181 -1079 -165
rect -1063 -181 -1045 -165
rect -1029 -181 -1011 -165
rect -995 -181 -977 -165
rect -961 -181 -943 -165
rect -927 -181 -909 -165
rect -893 -181 -875 -165
rect -859 -181 -841 -165
rect -825 -181 -807 -165
rect -791 -181 -773 -165
rect -757 -181 -739 -165
rect -723 -181 -705 -165
rect -689 -181 -671 -165
rect -655 -181 -637 -165
rect -621 -181 -603 -165
rect -587 -181 -569 -165
rect -553 -181 -535 -165
rect -519 -181 -501 -165
rect -485 -181 -467 -165
rect -451 -181 -433 -165
rect -417 -181 -399 -165
rect -383 -181 -365 -165
rect -349 -181 -331 -165
rect -315 -181 -297 -165
rect -281 -181 -263 -165
rect -247 -181 -229 -165
rect -213 -181 -195 -165
rect -179 -181 -161 -165
rect -145 -181 -127 -165
rect -111 -181 -93 -165
rect -77 -181 -59 -165
rect -43 -181 -25 -165
rect -9 -181 9 -165
rect 25 -181 43 -165
rect 59 -181 77 -165
rect 93 -181 111 -165
rect 127 -181 145 -165
rect 161 -181 179 -165
rect 195 -181 213 -165
rect 229 -181 247 -165
rect 263 -181 281 -165
rect 297 -181 315 -165
rect 331 -181 349 -165
rect 365 -181 383 -165
rect 399 -181 417 -165
rect 433 -181 451 -165
rect 467 -181 485 -165
rect 501 -181 519 -165
rect 535 -181 553 -165
rect 569 -181 587 -165
rect 603 -181 621 -165
rect 637 -181 655 -165
rect 671 -181 689 -165
rect 705 -181 723 -165
rect 739 -181 757 -165
rect 773 -181 791 -165
rect 807 -181 825 -165
rect 841 -181 859 -165
rect 875 -181 893 -165
rect 909 -181 927 -165
rect 943 -181 961 -165
rect 977 -181 995 -165
rect 1011 -181 1029 -165
rect 1045 -181 1063 -165
rect 1079 -181 1097 -165
rect 1113 -181 1131 -165
rect 1147 -181 1165 -165
rect 1181 -181 1199 -165
rect 1215 -181 1233 -165
rect 1249 -181 1267 -165
rect 1283 -181 1301 -165
rect 1317 -181 1335 -165
rect 1351 -181 1369 -165
rect 1385 -181 1403 -165
rect 1419 -181 1437 -165
rect 1453 -181 1471 -165
rect 1487 -181 1505 -165
rect 1521 -181 1539 -165
rect 1555 -181 1573 -165
rect 1589 -181 1607 -165
rect 1623 -181 1641 -165
rect 1657 -181 1675 -165
rect 1691 -181 1709 -165
rect 1725 -181 1743 -165
rect 1759 -181 1774 -165
rect -1774 -191 1774 -181
<< via1 >>
rect -724 1160 -704 1180
rect -248 1160 -228 1180
rect 228 1160 248 1180
rect 704 1160 724 1180
rect -1438 682 -1436 1058
rect -1436 682 -1420 1058
rect -1420 682 -1418 1058
rect -1200 682 -1198 1058
rect -1198 682 -1182 1058
rect -1182 682 -1180 1058
rect -962 682 -960 1058
rect -960 682 -944 1058
rect -944 682 -942 1058
rect -486 682 -484 1058
rect -484 682 -468 1058
rect -468 682 -466 1058
rect -724 615 -704 635
rect -10 682 -8 1058
rect -8 682 8 1058
rect 8 682 10 1058
rect -248 555 -228 575
rect 466 682 468 1058
rect 468 682 484 1058
rect 484 682 486 1058
rect 228 555 248 575
rect 942 682 944 1058
rect 944 682 960 1058
rect 960 682 962 1058
rect 1180 682 1182 1058
rect 1182 682 1198 1058
rect 1198 682 1200 1058
rect 1418 682 1420 1058
rect 1420 682 1436 1058
rect 1436 682 1438 1058
rect 704 615 724 635
rect -724 435 -704 455
rect -1438 12 -1436 388
rect -1436 12 -1420 388
rect -1420 12 -1418 388
rect -1200 12 -1198 388
rect -1198 12 -1182 388
rect -1182 12 -1180 388
rect -962 12 -960 388
rect -960 12 -944 388
rect -944 12 -942 388
rect -248 495 -228 515
rect -486 12 -484 388
rect -484 12 -468 388
rect -468 12 -466 388
rect 228 495 248 515
rect -10 12 -8 388
rect -8 12 8 388
rect 8 12 10 388
rect 704 435 724 455
rect 466 12 468 388
rect 468 12 484 388
rect 484 12 486 388
rect 942 12 944 388
rect 944 12 960 388
rect 960 12 962 388
rect 1180 12 1182 388
rect 1182 12 1198 388
rect 1198 12 1200 388
rect 1418 12 1420 388
rect 1420 12 1436 388
rect 1436 12 1438 388
rect -724 -110 -704 -90
rect -248 -110 -228 -90
rect 228 -110 248 -90
rect 704 -110 724 -90
<< metal2 >>
rect -1698 1180 1698 1185
rect -1698 1160 -1693 1180
rect -1673 1160 -724 1180
rect -704 1160 -248 1180
rect -228 1160 228 1180
rect 248 1160 704 1180
rect 724 1160 1673 1180
rect 1693 1160 1698 1180
rect -1698 1155 1698 1160
rect -1443 885 -1438 1058
rect -1518 880 -1438 885
rect -1518 860 -1513 880
rect -1493 860 -1438 880
rect -1518 855 -1438 860
rect -1443 682 -1438 855
rect -1418 682 -1200 1058
rect -1180 682 -962 1058
rect -942 682 -486 1058
rect -466 682 -10 1058
rect 10 682 466 1058
rect 486 682 942 1058
rect 962 682 1180 1058
rect 1200 682 1418 1058
rect 1438 885 1443 1058
rect 1438 880 1518 885
rect 1438 860 1493 880
rect 1513 860 1518 880
rect 1438 855 1518 860
rect 1438 682 1443 855
rect -1638 635 1638 640
rect -1638 615 -1633 635
rect -1613 615 -724 635
rect -704 615 704 635
rect 724 615 1613 635
rect 1633 615 1638 635
rect -1638 610 1638 615
rect -1578 575 1578 580
rect -1578 555 -1573 575
rect -1553 555 -248 575
rect -228 555 228 575
rect 248 555 1553 575
rect 1573 555 1578 575
rect -1578 550 1578 555
rect -1638 515 1638 520
rect -1638 495 -1633 515
rect -1613 495 -248 515
rect -228 495 228 515
rect 248 495 1613 515
rect 1633 495 1638 515
rect -1638 490 1638 495
rect -1578 455 1578 460
rect -1578 435 -1573 455
rect -1553 435 -724 455
rect -704 435 704 455
rect 724 435 1553 455
rect 1573 435 1578 455
rect -1578 430 1578 435
rect -1443 215 -1438 388
rect -1518 210 -1438 215
rect -1518 190 -1513 210
rect -1493 190 -1438 210
rect -1518 185 -1438 190
rect -1443 12 -1438 185
rect -1418 12 -1200 388
rect -1180 12 -962 388
rect -942 12 -486 388
rect -466 12 -10 388
rect 10 12 466 388
rect 486 12 942 388
rect 962 12 1180 388
rect 1200 12 1418 388
rect 1438 215 1443 388
rect 1438 210 1518 215
rect 1438 190 1493 210
rect 1513 190 1518 210
rect 1438 185 1518 190
rect 1438 12 1443 185
rect -1698 -90 1698 -85
rect -1698 -110 -1693 -90
rect -1673 -110 -724 -90
rect -704 -110 -248 -90
rect -228 -110 228 -90
rect 248 -110 704 -90
rect 724 -110 1673 -90
rect 1693 -110 1698 -90
rect -1698 -115 1698 -110
<< via2 >>
rect -1693 1160 -1673 1180
rect 1673 1160 1693 1180
rect -1513 860 -1493 880
rect 1493 860 1513 880
rect -1633 615 -1613 635
rect 1613 615 1633 635
rect -1573 555 -1553 575
rect 1553 555 1573 575
rect -1633 495 -1613 515
rect 1613 495 1633 515
rect -1573 435 -1553 455
rect 1553 435 1573 455
rect -1513 190 -1493 210
rect 1493 190 1513 210
rect -1693 -110 -1673 -90
rect 1673 -110 1693 -90
<< metal3 >>
rect -1698 1180 -1668 1185
rect -1698 1160 -1693 1180
rect -1673 1160 -1668 1180
rect -1698 -90 -1668 1160
rect 1668 1180 1698 1185
rect 1668 1160 1673 1180
rect 1693 1160 1698 1180
rect -1518 880 -1488 885
rect -1518 860 -1513 880
rect -1493 860 -1488 880
rect -1638 635 -1608 640
rect -1638 615 -1633 635
rect -1613 615 -1608 635
rect -1638 515 -1608 615
rect -1638 495 -1633 515
rect -1613 495 -1608 515
rect -1638 490 -1608 495
rect -1578 575 -1548 580
rect -1578 555 -1573 575
rect -1553 555 -1548 575
rect -1578 455 -1548 555
rect -1578 435 -1573 455
rect -1553 435 -1548 455
rect -1578 430 -1548 435
rect -1518 210 -1488 860
rect -1518 190 -1513 210
rect -1493 190 -1488 210
rect -1518 185 -1488 190
rect 1488 880 1518 885
rect 1488 860 1493 880
rect 1513 860 1518 880
rect 1488 210 1518 860
rect 1608 635 1638 640
rect 1608 615 1613 635
rect 1633 615 1638 635
rect 1548 575 1578 580
rect 1548 555 1553 575
rect 1573 555 1578 575
rect 1548 455 1578 555
rect 1608 515 1638 615
rect 1608 495 1613 515
rect 1633 495 1638 515
rect 1608 490 1638 495
rect 1548 435 1553 455
rect 1573 435 1578 455
rect 1548 430 1578 435
rect 1488 190 1493 210
rect 1513 190 1518 210
rect 1488 185 1518 190
rect -1698 -110 -1693 -90
rect -1673 -110 -1668 -90
rect -1698 -115 -1668 -110
rect 1668 -90 1698 1160
rect 1668 -110 1673 -90
rect 1693 -110 1698 -90
rect 1668 -115 1698 -110
<< labels >>
rlabel metal2 -119 200 -119 200 0 S
rlabel metal2 0 445 0 445 0 DA
rlabel metal2 0 505 0 505 0 DB
rlabel metal2 0 -100 0 -100 0 G
rlabel metal1 0 -186 0 -186 0 B
<< end >>
