* Step control, written by python3 -m andelo.steps from its own tables: rewrite it there.
* Corners of a zero-volt source on a bench node outside the IP, so that no long step is
* taken into a DET edge:
*   0 to 1 ms every 10 us, supply and bias turn-on
*   0 to 10 ms every 100 us, power-up, where AOUT swings from rail to rail and DET follows
*   10 to 50 ms every 500 us, settling after the power-up, between steps of up to 2 ms
*   350.5 to 360 ms every 100 us, beat at 350 ms: trip and release
*   351.5 to 353.3 ms every 20 us, where the beats trip or release
*   354.5 to 357 ms every 20 us, where the beats trip or release
*   600.5 to 610 ms every 100 us, beat at 600 ms: trip and release
*   601.5 to 603.3 ms every 20 us, where the beats trip or release
*   604.5 to 607 ms every 20 us, where the beats trip or release
*   850.5 to 860 ms every 100 us, beat at 850 ms: trip and release
*   851.5 to 853.3 ms every 20 us, where the beats trip or release
*   854.5 to 857 ms every 20 us, where the beats trip or release
*   1100.5 to 1110 ms every 100 us, beat at 1100 ms: trip and release
*   1101.5 to 1103.3 ms every 20 us, where the beats trip or release
*   1104.5 to 1107 ms every 20 us, where the beats trip or release
*   1350.5 to 1360 ms every 100 us, beat at 1350 ms: trip and release
*   1351.5 to 1353.3 ms every 20 us, where the beats trip or release
*   1354.5 to 1357 ms every 20 us, where the beats trip or release
*   1600.5 to 1610 ms every 100 us, beat at 1600 ms: trip and release
*   1601.5 to 1603.3 ms every 20 us, where the beats trip or release
*   1604.5 to 1607 ms every 20 us, where the beats trip or release
Vsteps STEPS 0 PWL(
+ 0 0
+ 1e-05 0
+ 2e-05 0
+ 3e-05 0
+ 4e-05 0
+ 5e-05 0
+ 6e-05 0
+ 7e-05 0
+ 8e-05 0
+ 9e-05 0
+ 0.0001 0
+ 0.00011 0
+ 0.00012 0
+ 0.00013 0
+ 0.00014 0
+ 0.00015 0
+ 0.00016 0
+ 0.00017 0
+ 0.00018 0
+ 0.00019 0
+ 0.0002 0
+ 0.00021 0
+ 0.00022 0
+ 0.00023 0
+ 0.00024 0
+ 0.00025 0
+ 0.00026 0
+ 0.00027 0
+ 0.00028 0
+ 0.00029 0
+ 0.0003 0
+ 0.00031 0
+ 0.00032 0
+ 0.00033 0
+ 0.00034 0
+ 0.00035 0
+ 0.00036 0
+ 0.00037 0
+ 0.00038 0
+ 0.00039 0
+ 0.0004 0
+ 0.00041 0
+ 0.00042 0
+ 0.00043 0
+ 0.00044 0
+ 0.00045 0
+ 0.00046 0
+ 0.00047 0
+ 0.00048 0
+ 0.00049 0
+ 0.0005 0
+ 0.00051 0
+ 0.00052 0
+ 0.00053 0
+ 0.00054 0
+ 0.00055 0
+ 0.00056 0
+ 0.00057 0
+ 0.00058 0
+ 0.00059 0
+ 0.0006 0
+ 0.00061 0
+ 0.00062 0
+ 0.00063 0
+ 0.00064 0
+ 0.00065 0
+ 0.00066 0
+ 0.00067 0
+ 0.00068 0
+ 0.00069 0
+ 0.0007 0
+ 0.00071 0
+ 0.00072 0
+ 0.00073 0
+ 0.00074 0
+ 0.00075 0
+ 0.00076 0
+ 0.00077 0
+ 0.00078 0
+ 0.00079 0
+ 0.0008 0
+ 0.00081 0
+ 0.00082 0
+ 0.00083 0
+ 0.00084 0
+ 0.00085 0
+ 0.00086 0
+ 0.00087 0
+ 0.00088 0
+ 0.00089 0
+ 0.0009 0
+ 0.00091 0
+ 0.00092 0
+ 0.00093 0
+ 0.00094 0
+ 0.00095 0
+ 0.00096 0
+ 0.00097 0
+ 0.00098 0
+ 0.00099 0
+ 0.001 0
+ 0.0011 0
+ 0.0012 0
+ 0.0013 0
+ 0.0014 0
+ 0.0015 0
+ 0.0016 0
+ 0.0017 0
+ 0.0018 0
+ 0.0019 0
+ 0.002 0
+ 0.0021 0
+ 0.0022 0
+ 0.0023 0
+ 0.0024 0
+ 0.0025 0
+ 0.0026 0
+ 0.0027 0
+ 0.0028 0
+ 0.0029 0
+ 0.003 0
+ 0.0031 0
+ 0.0032 0
+ 0.0033 0
+ 0.0034 0
+ 0.0035 0
+ 0.0036 0
+ 0.0037 0
+ 0.0038 0
+ 0.0039 0
+ 0.004 0
+ 0.0041 0
+ 0.0042 0
+ 0.0043 0
+ 0.0044 0
+ 0.0045 0
+ 0.0046 0
+ 0.0047 0
+ 0.0048 0
+ 0.0049 0
+ 0.005 0
+ 0.0051 0
+ 0.0052 0
+ 0.0053 0
+ 0.0054 0
+ 0.0055 0
+ 0.0056 0
+ 0.0057 0
+ 0.0058 0
+ 0.0059 0
+ 0.006 0
+ 0.0061 0
+ 0.0062 0
+ 0.0063 0
+ 0.0064 0
+ 0.0065 0
+ 0.0066 0
+ 0.0067 0
+ 0.0068 0
+ 0.0069 0
+ 0.007 0
+ 0.0071 0
+ 0.0072 0
+ 0.0073 0
+ 0.0074 0
+ 0.0075 0
+ 0.0076 0
+ 0.0077 0
+ 0.0078 0
+ 0.0079 0
+ 0.008 0
+ 0.0081 0
+ 0.0082 0
+ 0.0083 0
+ 0.0084 0
+ 0.0085 0
+ 0.0086 0
+ 0.0087 0
+ 0.0088 0
+ 0.0089 0
+ 0.009 0
+ 0.0091 0
+ 0.0092 0
+ 0.0093 0
+ 0.0094 0
+ 0.0095 0
+ 0.0096 0
+ 0.0097 0
+ 0.0098 0
+ 0.0099 0
+ 0.01 0
+ 0.0105 0
+ 0.011 0
+ 0.0115 0
+ 0.012 0
+ 0.0125 0
+ 0.013 0
+ 0.0135 0
+ 0.014 0
+ 0.0145 0
+ 0.015 0
+ 0.0155 0
+ 0.016 0
+ 0.0165 0
+ 0.017 0
+ 0.0175 0
+ 0.018 0
+ 0.0185 0
+ 0.019 0
+ 0.0195 0
+ 0.02 0
+ 0.0205 0
+ 0.021 0
+ 0.0215 0
+ 0.022 0
+ 0.0225 0
+ 0.023 0
+ 0.0235 0
+ 0.024 0
+ 0.0245 0
+ 0.025 0
+ 0.0255 0
+ 0.026 0
+ 0.0265 0
+ 0.027 0
+ 0.0275 0
+ 0.028 0
+ 0.0285 0
+ 0.029 0
+ 0.0295 0
+ 0.03 0
+ 0.0305 0
+ 0.031 0
+ 0.0315 0
+ 0.032 0
+ 0.0325 0
+ 0.033 0
+ 0.0335 0
+ 0.034 0
+ 0.0345 0
+ 0.035 0
+ 0.0355 0
+ 0.036 0
+ 0.0365 0
+ 0.037 0
+ 0.0375 0
+ 0.038 0
+ 0.0385 0
+ 0.039 0
+ 0.0395 0
+ 0.04 0
+ 0.0405 0
+ 0.041 0
+ 0.0415 0
+ 0.042 0
+ 0.0425 0
+ 0.043 0
+ 0.0435 0
+ 0.044 0
+ 0.0445 0
+ 0.045 0
+ 0.0455 0
+ 0.046 0
+ 0.0465 0
+ 0.047 0
+ 0.0475 0
+ 0.048 0
+ 0.0485 0
+ 0.049 0
+ 0.0495 0
+ 0.05 0
+ 0.3505 0
+ 0.3506 0
+ 0.3507 0
+ 0.3508 0
+ 0.3509 0
+ 0.351 0
+ 0.3511 0
+ 0.3512 0
+ 0.3513 0
+ 0.3514 0
+ 0.3515 0
+ 0.35152 0
+ 0.35154 0
+ 0.35156 0
+ 0.35158 0
+ 0.3516 0
+ 0.35162 0
+ 0.35164 0
+ 0.35166 0
+ 0.35168 0
+ 0.3517 0
+ 0.35172 0
+ 0.35174 0
+ 0.35176 0
+ 0.35178 0
+ 0.3518 0
+ 0.35182 0
+ 0.35184 0
+ 0.35186 0
+ 0.35188 0
+ 0.3519 0
+ 0.35192 0
+ 0.35194 0
+ 0.35196 0
+ 0.35198 0
+ 0.352 0
+ 0.35202 0
+ 0.35204 0
+ 0.35206 0
+ 0.35208 0
+ 0.3521 0
+ 0.35212 0
+ 0.35214 0
+ 0.35216 0
+ 0.35218 0
+ 0.3522 0
+ 0.35222 0
+ 0.35224 0
+ 0.35226 0
+ 0.35228 0
+ 0.3523 0
+ 0.35232 0
+ 0.35234 0
+ 0.35236 0
+ 0.35238 0
+ 0.3524 0
+ 0.35242 0
+ 0.35244 0
+ 0.35246 0
+ 0.35248 0
+ 0.3525 0
+ 0.35252 0
+ 0.35254 0
+ 0.35256 0
+ 0.35258 0
+ 0.3526 0
+ 0.35262 0
+ 0.35264 0
+ 0.35266 0
+ 0.35268 0
+ 0.3527 0
+ 0.35272 0
+ 0.35274 0
+ 0.35276 0
+ 0.35278 0
+ 0.3528 0
+ 0.35282 0
+ 0.35284 0
+ 0.35286 0
+ 0.35288 0
+ 0.3529 0
+ 0.35292 0
+ 0.35294 0
+ 0.35296 0
+ 0.35298 0
+ 0.353 0
+ 0.35302 0
+ 0.35304 0
+ 0.35306 0
+ 0.35308 0
+ 0.3531 0
+ 0.35312 0
+ 0.35314 0
+ 0.35316 0
+ 0.35318 0
+ 0.3532 0
+ 0.35322 0
+ 0.35324 0
+ 0.35326 0
+ 0.35328 0
+ 0.3533 0
+ 0.3534 0
+ 0.3535 0
+ 0.3536 0
+ 0.3537 0
+ 0.3538 0
+ 0.3539 0
+ 0.354 0
+ 0.3541 0
+ 0.3542 0
+ 0.3543 0
+ 0.3544 0
+ 0.3545 0
+ 0.35452 0
+ 0.35454 0
+ 0.35456 0
+ 0.35458 0
+ 0.3546 0
+ 0.35462 0
+ 0.35464 0
+ 0.35466 0
+ 0.35468 0
+ 0.3547 0
+ 0.35472 0
+ 0.35474 0
+ 0.35476 0
+ 0.35478 0
+ 0.3548 0
+ 0.35482 0
+ 0.35484 0
+ 0.35486 0
+ 0.35488 0
+ 0.3549 0
+ 0.35492 0
+ 0.35494 0
+ 0.35496 0
+ 0.35498 0
+ 0.355 0
+ 0.35502 0
+ 0.35504 0
+ 0.35506 0
+ 0.35508 0
+ 0.3551 0
+ 0.35512 0
+ 0.35514 0
+ 0.35516 0
+ 0.35518 0
+ 0.3552 0
+ 0.35522 0
+ 0.35524 0
+ 0.35526 0
+ 0.35528 0
+ 0.3553 0
+ 0.35532 0
+ 0.35534 0
+ 0.35536 0
+ 0.35538 0
+ 0.3554 0
+ 0.35542 0
+ 0.35544 0
+ 0.35546 0
+ 0.35548 0
+ 0.3555 0
+ 0.35552 0
+ 0.35554 0
+ 0.35556 0
+ 0.35558 0
+ 0.3556 0
+ 0.35562 0
+ 0.35564 0
+ 0.35566 0
+ 0.35568 0
+ 0.3557 0
+ 0.35572 0
+ 0.35574 0
+ 0.35576 0
+ 0.35578 0
+ 0.3558 0
+ 0.35582 0
+ 0.35584 0
+ 0.35586 0
+ 0.35588 0
+ 0.3559 0
+ 0.35592 0
+ 0.35594 0
+ 0.35596 0
+ 0.35598 0
+ 0.356 0
+ 0.35602 0
+ 0.35604 0
+ 0.35606 0
+ 0.35608 0
+ 0.3561 0
+ 0.35612 0
+ 0.35614 0
+ 0.35616 0
+ 0.35618 0
+ 0.3562 0
+ 0.35622 0
+ 0.35624 0
+ 0.35626 0
+ 0.35628 0
+ 0.3563 0
+ 0.35632 0
+ 0.35634 0
+ 0.35636 0
+ 0.35638 0
+ 0.3564 0
+ 0.35642 0
+ 0.35644 0
+ 0.35646 0
+ 0.35648 0
+ 0.3565 0
+ 0.35652 0
+ 0.35654 0
+ 0.35656 0
+ 0.35658 0
+ 0.3566 0
+ 0.35662 0
+ 0.35664 0
+ 0.35666 0
+ 0.35668 0
+ 0.3567 0
+ 0.35672 0
+ 0.35674 0
+ 0.35676 0
+ 0.35678 0
+ 0.3568 0
+ 0.35682 0
+ 0.35684 0
+ 0.35686 0
+ 0.35688 0
+ 0.3569 0
+ 0.35692 0
+ 0.35694 0
+ 0.35696 0
+ 0.35698 0
+ 0.357 0
+ 0.3571 0
+ 0.3572 0
+ 0.3573 0
+ 0.3574 0
+ 0.3575 0
+ 0.3576 0
+ 0.3577 0
+ 0.3578 0
+ 0.3579 0
+ 0.358 0
+ 0.3581 0
+ 0.3582 0
+ 0.3583 0
+ 0.3584 0
+ 0.3585 0
+ 0.3586 0
+ 0.3587 0
+ 0.3588 0
+ 0.3589 0
+ 0.359 0
+ 0.3591 0
+ 0.3592 0
+ 0.3593 0
+ 0.3594 0
+ 0.3595 0
+ 0.3596 0
+ 0.3597 0
+ 0.3598 0
+ 0.3599 0
+ 0.36 0
+ 0.6005 0
+ 0.6006 0
+ 0.6007 0
+ 0.6008 0
+ 0.6009 0
+ 0.601 0
+ 0.6011 0
+ 0.6012 0
+ 0.6013 0
+ 0.6014 0
+ 0.6015 0
+ 0.60152 0
+ 0.60154 0
+ 0.60156 0
+ 0.60158 0
+ 0.6016 0
+ 0.60162 0
+ 0.60164 0
+ 0.60166 0
+ 0.60168 0
+ 0.6017 0
+ 0.60172 0
+ 0.60174 0
+ 0.60176 0
+ 0.60178 0
+ 0.6018 0
+ 0.60182 0
+ 0.60184 0
+ 0.60186 0
+ 0.60188 0
+ 0.6019 0
+ 0.60192 0
+ 0.60194 0
+ 0.60196 0
+ 0.60198 0
+ 0.602 0
+ 0.60202 0
+ 0.60204 0
+ 0.60206 0
+ 0.60208 0
+ 0.6021 0
+ 0.60212 0
+ 0.60214 0
+ 0.60216 0
+ 0.60218 0
+ 0.6022 0
+ 0.60222 0
+ 0.60224 0
+ 0.60226 0
+ 0.60228 0
+ 0.6023 0
+ 0.60232 0
+ 0.60234 0
+ 0.60236 0
+ 0.60238 0
+ 0.6024 0
+ 0.60242 0
+ 0.60244 0
+ 0.60246 0
+ 0.60248 0
+ 0.6025 0
+ 0.60252 0
+ 0.60254 0
+ 0.60256 0
+ 0.60258 0
+ 0.6026 0
+ 0.60262 0
+ 0.60264 0
+ 0.60266 0
+ 0.60268 0
+ 0.6027 0
+ 0.60272 0
+ 0.60274 0
+ 0.60276 0
+ 0.60278 0
+ 0.6028 0
+ 0.60282 0
+ 0.60284 0
+ 0.60286 0
+ 0.60288 0
+ 0.6029 0
+ 0.60292 0
+ 0.60294 0
+ 0.60296 0
+ 0.60298 0
+ 0.603 0
+ 0.60302 0
+ 0.60304 0
+ 0.60306 0
+ 0.60308 0
+ 0.6031 0
+ 0.60312 0
+ 0.60314 0
+ 0.60316 0
+ 0.60318 0
+ 0.6032 0
+ 0.60322 0
+ 0.60324 0
+ 0.60326 0
+ 0.60328 0
+ 0.6033 0
+ 0.6034 0
+ 0.6035 0
+ 0.6036 0
+ 0.6037 0
+ 0.6038 0
+ 0.6039 0
+ 0.604 0
+ 0.6041 0
+ 0.6042 0
+ 0.6043 0
+ 0.6044 0
+ 0.6045 0
+ 0.60452 0
+ 0.60454 0
+ 0.60456 0
+ 0.60458 0
+ 0.6046 0
+ 0.60462 0
+ 0.60464 0
+ 0.60466 0
+ 0.60468 0
+ 0.6047 0
+ 0.60472 0
+ 0.60474 0
+ 0.60476 0
+ 0.60478 0
+ 0.6048 0
+ 0.60482 0
+ 0.60484 0
+ 0.60486 0
+ 0.60488 0
+ 0.6049 0
+ 0.60492 0
+ 0.60494 0
+ 0.60496 0
+ 0.60498 0
+ 0.605 0
+ 0.60502 0
+ 0.60504 0
+ 0.60506 0
+ 0.60508 0
+ 0.6051 0
+ 0.60512 0
+ 0.60514 0
+ 0.60516 0
+ 0.60518 0
+ 0.6052 0
+ 0.60522 0
+ 0.60524 0
+ 0.60526 0
+ 0.60528 0
+ 0.6053 0
+ 0.60532 0
+ 0.60534 0
+ 0.60536 0
+ 0.60538 0
+ 0.6054 0
+ 0.60542 0
+ 0.60544 0
+ 0.60546 0
+ 0.60548 0
+ 0.6055 0
+ 0.60552 0
+ 0.60554 0
+ 0.60556 0
+ 0.60558 0
+ 0.6056 0
+ 0.60562 0
+ 0.60564 0
+ 0.60566 0
+ 0.60568 0
+ 0.6057 0
+ 0.60572 0
+ 0.60574 0
+ 0.60576 0
+ 0.60578 0
+ 0.6058 0
+ 0.60582 0
+ 0.60584 0
+ 0.60586 0
+ 0.60588 0
+ 0.6059 0
+ 0.60592 0
+ 0.60594 0
+ 0.60596 0
+ 0.60598 0
+ 0.606 0
+ 0.60602 0
+ 0.60604 0
+ 0.60606 0
+ 0.60608 0
+ 0.6061 0
+ 0.60612 0
+ 0.60614 0
+ 0.60616 0
+ 0.60618 0
+ 0.6062 0
+ 0.60622 0
+ 0.60624 0
+ 0.60626 0
+ 0.60628 0
+ 0.6063 0
+ 0.60632 0
+ 0.60634 0
+ 0.60636 0
+ 0.60638 0
+ 0.6064 0
+ 0.60642 0
+ 0.60644 0
+ 0.60646 0
+ 0.60648 0
+ 0.6065 0
+ 0.60652 0
+ 0.60654 0
+ 0.60656 0
+ 0.60658 0
+ 0.6066 0
+ 0.60662 0
+ 0.60664 0
+ 0.60666 0
+ 0.60668 0
+ 0.6067 0
+ 0.60672 0
+ 0.60674 0
+ 0.60676 0
+ 0.60678 0
+ 0.6068 0
+ 0.60682 0
+ 0.60684 0
+ 0.60686 0
+ 0.60688 0
+ 0.6069 0
+ 0.60692 0
+ 0.60694 0
+ 0.60696 0
+ 0.60698 0
+ 0.607 0
+ 0.6071 0
+ 0.6072 0
+ 0.6073 0
+ 0.6074 0
+ 0.6075 0
+ 0.6076 0
+ 0.6077 0
+ 0.6078 0
+ 0.6079 0
+ 0.608 0
+ 0.6081 0
+ 0.6082 0
+ 0.6083 0
+ 0.6084 0
+ 0.6085 0
+ 0.6086 0
+ 0.6087 0
+ 0.6088 0
+ 0.6089 0
+ 0.609 0
+ 0.6091 0
+ 0.6092 0
+ 0.6093 0
+ 0.6094 0
+ 0.6095 0
+ 0.6096 0
+ 0.6097 0
+ 0.6098 0
+ 0.6099 0
+ 0.61 0
+ 0.8505 0
+ 0.8506 0
+ 0.8507 0
+ 0.8508 0
+ 0.8509 0
+ 0.851 0
+ 0.8511 0
+ 0.8512 0
+ 0.8513 0
+ 0.8514 0
+ 0.8515 0
+ 0.85152 0
+ 0.85154 0
+ 0.85156 0
+ 0.85158 0
+ 0.8516 0
+ 0.85162 0
+ 0.85164 0
+ 0.85166 0
+ 0.85168 0
+ 0.8517 0
+ 0.85172 0
+ 0.85174 0
+ 0.85176 0
+ 0.85178 0
+ 0.8518 0
+ 0.85182 0
+ 0.85184 0
+ 0.85186 0
+ 0.85188 0
+ 0.8519 0
+ 0.85192 0
+ 0.85194 0
+ 0.85196 0
+ 0.85198 0
+ 0.852 0
+ 0.85202 0
+ 0.85204 0
+ 0.85206 0
+ 0.85208 0
+ 0.8521 0
+ 0.85212 0
+ 0.85214 0
+ 0.85216 0
+ 0.85218 0
+ 0.8522 0
+ 0.85222 0
+ 0.85224 0
+ 0.85226 0
+ 0.85228 0
+ 0.8523 0
+ 0.85232 0
+ 0.85234 0
+ 0.85236 0
+ 0.85238 0
+ 0.8524 0
+ 0.85242 0
+ 0.85244 0
+ 0.85246 0
+ 0.85248 0
+ 0.8525 0
+ 0.85252 0
+ 0.85254 0
+ 0.85256 0
+ 0.85258 0
+ 0.8526 0
+ 0.85262 0
+ 0.85264 0
+ 0.85266 0
+ 0.85268 0
+ 0.8527 0
+ 0.85272 0
+ 0.85274 0
+ 0.85276 0
+ 0.85278 0
+ 0.8528 0
+ 0.85282 0
+ 0.85284 0
+ 0.85286 0
+ 0.85288 0
+ 0.8529 0
+ 0.85292 0
+ 0.85294 0
+ 0.85296 0
+ 0.85298 0
+ 0.853 0
+ 0.85302 0
+ 0.85304 0
+ 0.85306 0
+ 0.85308 0
+ 0.8531 0
+ 0.85312 0
+ 0.85314 0
+ 0.85316 0
+ 0.85318 0
+ 0.8532 0
+ 0.85322 0
+ 0.85324 0
+ 0.85326 0
+ 0.85328 0
+ 0.8533 0
+ 0.8534 0
+ 0.8535 0
+ 0.8536 0
+ 0.8537 0
+ 0.8538 0
+ 0.8539 0
+ 0.854 0
+ 0.8541 0
+ 0.8542 0
+ 0.8543 0
+ 0.8544 0
+ 0.8545 0
+ 0.85452 0
+ 0.85454 0
+ 0.85456 0
+ 0.85458 0
+ 0.8546 0
+ 0.85462 0
+ 0.85464 0
+ 0.85466 0
+ 0.85468 0
+ 0.8547 0
+ 0.85472 0
+ 0.85474 0
+ 0.85476 0
+ 0.85478 0
+ 0.8548 0
+ 0.85482 0
+ 0.85484 0
+ 0.85486 0
+ 0.85488 0
+ 0.8549 0
+ 0.85492 0
+ 0.85494 0
+ 0.85496 0
+ 0.85498 0
+ 0.855 0
+ 0.85502 0
+ 0.85504 0
+ 0.85506 0
+ 0.85508 0
+ 0.8551 0
+ 0.85512 0
+ 0.85514 0
+ 0.85516 0
+ 0.85518 0
+ 0.8552 0
+ 0.85522 0
+ 0.85524 0
+ 0.85526 0
+ 0.85528 0
+ 0.8553 0
+ 0.85532 0
+ 0.85534 0
+ 0.85536 0
+ 0.85538 0
+ 0.8554 0
+ 0.85542 0
+ 0.85544 0
+ 0.85546 0
+ 0.85548 0
+ 0.8555 0
+ 0.85552 0
+ 0.85554 0
+ 0.85556 0
+ 0.85558 0
+ 0.8556 0
+ 0.85562 0
+ 0.85564 0
+ 0.85566 0
+ 0.85568 0
+ 0.8557 0
+ 0.85572 0
+ 0.85574 0
+ 0.85576 0
+ 0.85578 0
+ 0.8558 0
+ 0.85582 0
+ 0.85584 0
+ 0.85586 0
+ 0.85588 0
+ 0.8559 0
+ 0.85592 0
+ 0.85594 0
+ 0.85596 0
+ 0.85598 0
+ 0.856 0
+ 0.85602 0
+ 0.85604 0
+ 0.85606 0
+ 0.85608 0
+ 0.8561 0
+ 0.85612 0
+ 0.85614 0
+ 0.85616 0
+ 0.85618 0
+ 0.8562 0
+ 0.85622 0
+ 0.85624 0
+ 0.85626 0
+ 0.85628 0
+ 0.8563 0
+ 0.85632 0
+ 0.85634 0
+ 0.85636 0
+ 0.85638 0
+ 0.8564 0
+ 0.85642 0
+ 0.85644 0
+ 0.85646 0
+ 0.85648 0
+ 0.8565 0
+ 0.85652 0
+ 0.85654 0
+ 0.85656 0
+ 0.85658 0
+ 0.8566 0
+ 0.85662 0
+ 0.85664 0
+ 0.85666 0
+ 0.85668 0
+ 0.8567 0
+ 0.85672 0
+ 0.85674 0
+ 0.85676 0
+ 0.85678 0
+ 0.8568 0
+ 0.85682 0
+ 0.85684 0
+ 0.85686 0
+ 0.85688 0
+ 0.8569 0
+ 0.85692 0
+ 0.85694 0
+ 0.85696 0
+ 0.85698 0
+ 0.857 0
+ 0.8571 0
+ 0.8572 0
+ 0.8573 0
+ 0.8574 0
+ 0.8575 0
+ 0.8576 0
+ 0.8577 0
+ 0.8578 0
+ 0.8579 0
+ 0.858 0
+ 0.8581 0
+ 0.8582 0
+ 0.8583 0
+ 0.8584 0
+ 0.8585 0
+ 0.8586 0
+ 0.8587 0
+ 0.8588 0
+ 0.8589 0
+ 0.859 0
+ 0.8591 0
+ 0.8592 0
+ 0.8593 0
+ 0.8594 0
+ 0.8595 0
+ 0.8596 0
+ 0.8597 0
+ 0.8598 0
+ 0.8599 0
+ 0.86 0
+ 1.1005 0
+ 1.1006 0
+ 1.1007 0
+ 1.1008 0
+ 1.1009 0
+ 1.101 0
+ 1.1011 0
+ 1.1012 0
+ 1.1013 0
+ 1.1014 0
+ 1.1015 0
+ 1.10152 0
+ 1.10154 0
+ 1.10156 0
+ 1.10158 0
+ 1.1016 0
+ 1.10162 0
+ 1.10164 0
+ 1.10166 0
+ 1.10168 0
+ 1.1017 0
+ 1.10172 0
+ 1.10174 0
+ 1.10176 0
+ 1.10178 0
+ 1.1018 0
+ 1.10182 0
+ 1.10184 0
+ 1.10186 0
+ 1.10188 0
+ 1.1019 0
+ 1.10192 0
+ 1.10194 0
+ 1.10196 0
+ 1.10198 0
+ 1.102 0
+ 1.10202 0
+ 1.10204 0
+ 1.10206 0
+ 1.10208 0
+ 1.1021 0
+ 1.10212 0
+ 1.10214 0
+ 1.10216 0
+ 1.10218 0
+ 1.1022 0
+ 1.10222 0
+ 1.10224 0
+ 1.10226 0
+ 1.10228 0
+ 1.1023 0
+ 1.10232 0
+ 1.10234 0
+ 1.10236 0
+ 1.10238 0
+ 1.1024 0
+ 1.10242 0
+ 1.10244 0
+ 1.10246 0
+ 1.10248 0
+ 1.1025 0
+ 1.10252 0
+ 1.10254 0
+ 1.10256 0
+ 1.10258 0
+ 1.1026 0
+ 1.10262 0
+ 1.10264 0
+ 1.10266 0
+ 1.10268 0
+ 1.1027 0
+ 1.10272 0
+ 1.10274 0
+ 1.10276 0
+ 1.10278 0
+ 1.1028 0
+ 1.10282 0
+ 1.10284 0
+ 1.10286 0
+ 1.10288 0
+ 1.1029 0
+ 1.10292 0
+ 1.10294 0
+ 1.10296 0
+ 1.10298 0
+ 1.103 0
+ 1.10302 0
+ 1.10304 0
+ 1.10306 0
+ 1.10308 0
+ 1.1031 0
+ 1.10312 0
+ 1.10314 0
+ 1.10316 0
+ 1.10318 0
+ 1.1032 0
+ 1.10322 0
+ 1.10324 0
+ 1.10326 0
+ 1.10328 0
+ 1.1033 0
+ 1.1034 0
+ 1.1035 0
+ 1.1036 0
+ 1.1037 0
+ 1.1038 0
+ 1.1039 0
+ 1.104 0
+ 1.1041 0
+ 1.1042 0
+ 1.1043 0
+ 1.1044 0
+ 1.1045 0
+ 1.10452 0
+ 1.10454 0
+ 1.10456 0
+ 1.10458 0
+ 1.1046 0
+ 1.10462 0
+ 1.10464 0
+ 1.10466 0
+ 1.10468 0
+ 1.1047 0
+ 1.10472 0
+ 1.10474 0
+ 1.10476 0
+ 1.10478 0
+ 1.1048 0
+ 1.10482 0
+ 1.10484 0
+ 1.10486 0
+ 1.10488 0
+ 1.1049 0
+ 1.10492 0
+ 1.10494 0
+ 1.10496 0
+ 1.10498 0
+ 1.105 0
+ 1.10502 0
+ 1.10504 0
+ 1.10506 0
+ 1.10508 0
+ 1.1051 0
+ 1.10512 0
+ 1.10514 0
+ 1.10516 0
+ 1.10518 0
+ 1.1052 0
+ 1.10522 0
+ 1.10524 0
+ 1.10526 0
+ 1.10528 0
+ 1.1053 0
+ 1.10532 0
+ 1.10534 0
+ 1.10536 0
+ 1.10538 0
+ 1.1054 0
+ 1.10542 0
+ 1.10544 0
+ 1.10546 0
+ 1.10548 0
+ 1.1055 0
+ 1.10552 0
+ 1.10554 0
+ 1.10556 0
+ 1.10558 0
+ 1.1056 0
+ 1.10562 0
+ 1.10564 0
+ 1.10566 0
+ 1.10568 0
+ 1.1057 0
+ 1.10572 0
+ 1.10574 0
+ 1.10576 0
+ 1.10578 0
+ 1.1058 0
+ 1.10582 0
+ 1.10584 0
+ 1.10586 0
+ 1.10588 0
+ 1.1059 0
+ 1.10592 0
+ 1.10594 0
+ 1.10596 0
+ 1.10598 0
+ 1.106 0
+ 1.10602 0
+ 1.10604 0
+ 1.10606 0
+ 1.10608 0
+ 1.1061 0
+ 1.10612 0
+ 1.10614 0
+ 1.10616 0
+ 1.10618 0
+ 1.1062 0
+ 1.10622 0
+ 1.10624 0
+ 1.10626 0
+ 1.10628 0
+ 1.1063 0
+ 1.10632 0
+ 1.10634 0
+ 1.10636 0
+ 1.10638 0
+ 1.1064 0
+ 1.10642 0
+ 1.10644 0
+ 1.10646 0
+ 1.10648 0
+ 1.1065 0
+ 1.10652 0
+ 1.10654 0
+ 1.10656 0
+ 1.10658 0
+ 1.1066 0
+ 1.10662 0
+ 1.10664 0
+ 1.10666 0
+ 1.10668 0
+ 1.1067 0
+ 1.10672 0
+ 1.10674 0
+ 1.10676 0
+ 1.10678 0
+ 1.1068 0
+ 1.10682 0
+ 1.10684 0
+ 1.10686 0
+ 1.10688 0
+ 1.1069 0
+ 1.10692 0
+ 1.10694 0
+ 1.10696 0
+ 1.10698 0
+ 1.107 0
+ 1.1071 0
+ 1.1072 0
+ 1.1073 0
+ 1.1074 0
+ 1.1075 0
+ 1.1076 0
+ 1.1077 0
+ 1.1078 0
+ 1.1079 0
+ 1.108 0
+ 1.1081 0
+ 1.1082 0
+ 1.1083 0
+ 1.1084 0
+ 1.1085 0
+ 1.1086 0
+ 1.1087 0
+ 1.1088 0
+ 1.1089 0
+ 1.109 0
+ 1.1091 0
+ 1.1092 0
+ 1.1093 0
+ 1.1094 0
+ 1.1095 0
+ 1.1096 0
+ 1.1097 0
+ 1.1098 0
+ 1.1099 0
+ 1.11 0
+ 1.3505 0
+ 1.3506 0
+ 1.3507 0
+ 1.3508 0
+ 1.3509 0
+ 1.351 0
+ 1.3511 0
+ 1.3512 0
+ 1.3513 0
+ 1.3514 0
+ 1.3515 0
+ 1.35152 0
+ 1.35154 0
+ 1.35156 0
+ 1.35158 0
+ 1.3516 0
+ 1.35162 0
+ 1.35164 0
+ 1.35166 0
+ 1.35168 0
+ 1.3517 0
+ 1.35172 0
+ 1.35174 0
+ 1.35176 0
+ 1.35178 0
+ 1.3518 0
+ 1.35182 0
+ 1.35184 0
+ 1.35186 0
+ 1.35188 0
+ 1.3519 0
+ 1.35192 0
+ 1.35194 0
+ 1.35196 0
+ 1.35198 0
+ 1.352 0
+ 1.35202 0
+ 1.35204 0
+ 1.35206 0
+ 1.35208 0
+ 1.3521 0
+ 1.35212 0
+ 1.35214 0
+ 1.35216 0
+ 1.35218 0
+ 1.3522 0
+ 1.35222 0
+ 1.35224 0
+ 1.35226 0
+ 1.35228 0
+ 1.3523 0
+ 1.35232 0
+ 1.35234 0
+ 1.35236 0
+ 1.35238 0
+ 1.3524 0
+ 1.35242 0
+ 1.35244 0
+ 1.35246 0
+ 1.35248 0
+ 1.3525 0
+ 1.35252 0
+ 1.35254 0
+ 1.35256 0
+ 1.35258 0
+ 1.3526 0
+ 1.35262 0
+ 1.35264 0
+ 1.35266 0
+ 1.35268 0
+ 1.3527 0
+ 1.35272 0
+ 1.35274 0
+ 1.35276 0
+ 1.35278 0
+ 1.3528 0
+ 1.35282 0
+ 1.35284 0
+ 1.35286 0
+ 1.35288 0
+ 1.3529 0
+ 1.35292 0
+ 1.35294 0
+ 1.35296 0
+ 1.35298 0
+ 1.353 0
+ 1.35302 0
+ 1.35304 0
+ 1.35306 0
+ 1.35308 0
+ 1.3531 0
+ 1.35312 0
+ 1.35314 0
+ 1.35316 0
+ 1.35318 0
+ 1.3532 0
+ 1.35322 0
+ 1.35324 0
+ 1.35326 0
+ 1.35328 0
+ 1.3533 0
+ 1.3534 0
+ 1.3535 0
+ 1.3536 0
+ 1.3537 0
+ 1.3538 0
+ 1.3539 0
+ 1.354 0
+ 1.3541 0
+ 1.3542 0
+ 1.3543 0
+ 1.3544 0
+ 1.3545 0
+ 1.35452 0
+ 1.35454 0
+ 1.35456 0
+ 1.35458 0
+ 1.3546 0
+ 1.35462 0
+ 1.35464 0
+ 1.35466 0
+ 1.35468 0
+ 1.3547 0
+ 1.35472 0
+ 1.35474 0
+ 1.35476 0
+ 1.35478 0
+ 1.3548 0
+ 1.35482 0
+ 1.35484 0
+ 1.35486 0
+ 1.35488 0
+ 1.3549 0
+ 1.35492 0
+ 1.35494 0
+ 1.35496 0
+ 1.35498 0
+ 1.355 0
+ 1.35502 0
+ 1.35504 0
+ 1.35506 0
+ 1.35508 0
+ 1.3551 0
+ 1.35512 0
+ 1.35514 0
+ 1.35516 0
+ 1.35518 0
+ 1.3552 0
+ 1.35522 0
+ 1.35524 0
+ 1.35526 0
+ 1.35528 0
+ 1.3553 0
+ 1.35532 0
+ 1.35534 0
+ 1.35536 0
+ 1.35538 0
+ 1.3554 0
+ 1.35542 0
+ 1.35544 0
+ 1.35546 0
+ 1.35548 0
+ 1.3555 0
+ 1.35552 0
+ 1.35554 0
+ 1.35556 0
+ 1.35558 0
+ 1.3556 0
+ 1.35562 0
+ 1.35564 0
+ 1.35566 0
+ 1.35568 0
+ 1.3557 0
+ 1.35572 0
+ 1.35574 0
+ 1.35576 0
+ 1.35578 0
+ 1.3558 0
+ 1.35582 0
+ 1.35584 0
+ 1.35586 0
+ 1.35588 0
+ 1.3559 0
+ 1.35592 0
+ 1.35594 0
+ 1.35596 0
+ 1.35598 0
+ 1.356 0
+ 1.35602 0
+ 1.35604 0
+ 1.35606 0
+ 1.35608 0
+ 1.3561 0
+ 1.35612 0
+ 1.35614 0
+ 1.35616 0
+ 1.35618 0
+ 1.3562 0
+ 1.35622 0
+ 1.35624 0
+ 1.35626 0
+ 1.35628 0
+ 1.3563 0
+ 1.35632 0
+ 1.35634 0
+ 1.35636 0
+ 1.35638 0
+ 1.3564 0
+ 1.35642 0
+ 1.35644 0
+ 1.35646 0
+ 1.35648 0
+ 1.3565 0
+ 1.35652 0
+ 1.35654 0
+ 1.35656 0
+ 1.35658 0
+ 1.3566 0
+ 1.35662 0
+ 1.35664 0
+ 1.35666 0
+ 1.35668 0
+ 1.3567 0
+ 1.35672 0
+ 1.35674 0
+ 1.35676 0
+ 1.35678 0
+ 1.3568 0
+ 1.35682 0
+ 1.35684 0
+ 1.35686 0
+ 1.35688 0
+ 1.3569 0
+ 1.35692 0
+ 1.35694 0
+ 1.35696 0
+ 1.35698 0
+ 1.357 0
+ 1.3571 0
+ 1.3572 0
+ 1.3573 0
+ 1.3574 0
+ 1.3575 0
+ 1.3576 0
+ 1.3577 0
+ 1.3578 0
+ 1.3579 0
+ 1.358 0
+ 1.3581 0
+ 1.3582 0
+ 1.3583 0
+ 1.3584 0
+ 1.3585 0
+ 1.3586 0
+ 1.3587 0
+ 1.3588 0
+ 1.3589 0
+ 1.359 0
+ 1.3591 0
+ 1.3592 0
+ 1.3593 0
+ 1.3594 0
+ 1.3595 0
+ 1.3596 0
+ 1.3597 0
+ 1.3598 0
+ 1.3599 0
+ 1.36 0
+ 1.6005 0
+ 1.6006 0
+ 1.6007 0
+ 1.6008 0
+ 1.6009 0
+ 1.601 0
+ 1.6011 0
+ 1.6012 0
+ 1.6013 0
+ 1.6014 0
+ 1.6015 0
+ 1.60152 0
+ 1.60154 0
+ 1.60156 0
+ 1.60158 0
+ 1.6016 0
+ 1.60162 0
+ 1.60164 0
+ 1.60166 0
+ 1.60168 0
+ 1.6017 0
+ 1.60172 0
+ 1.60174 0
+ 1.60176 0
+ 1.60178 0
+ 1.6018 0
+ 1.60182 0
+ 1.60184 0
+ 1.60186 0
+ 1.60188 0
+ 1.6019 0
+ 1.60192 0
+ 1.60194 0
+ 1.60196 0
+ 1.60198 0
+ 1.602 0
+ 1.60202 0
+ 1.60204 0
+ 1.60206 0
+ 1.60208 0
+ 1.6021 0
+ 1.60212 0
+ 1.60214 0
+ 1.60216 0
+ 1.60218 0
+ 1.6022 0
+ 1.60222 0
+ 1.60224 0
+ 1.60226 0
+ 1.60228 0
+ 1.6023 0
+ 1.60232 0
+ 1.60234 0
+ 1.60236 0
+ 1.60238 0
+ 1.6024 0
+ 1.60242 0
+ 1.60244 0
+ 1.60246 0
+ 1.60248 0
+ 1.6025 0
+ 1.60252 0
+ 1.60254 0
+ 1.60256 0
+ 1.60258 0
+ 1.6026 0
+ 1.60262 0
+ 1.60264 0
+ 1.60266 0
+ 1.60268 0
+ 1.6027 0
+ 1.60272 0
+ 1.60274 0
+ 1.60276 0
+ 1.60278 0
+ 1.6028 0
+ 1.60282 0
+ 1.60284 0
+ 1.60286 0
+ 1.60288 0
+ 1.6029 0
+ 1.60292 0
+ 1.60294 0
+ 1.60296 0
+ 1.60298 0
+ 1.603 0
+ 1.60302 0
+ 1.60304 0
+ 1.60306 0
+ 1.60308 0
+ 1.6031 0
+ 1.60312 0
+ 1.60314 0
+ 1.60316 0
+ 1.60318 0
+ 1.6032 0
+ 1.60322 0
+ 1.60324 0
+ 1.60326 0
+ 1.60328 0
+ 1.6033 0
+ 1.6034 0
+ 1.6035 0
+ 1.6036 0
+ 1.6037 0
+ 1.6038 0
+ 1.6039 0
+ 1.604 0
+ 1.6041 0
+ 1.6042 0
+ 1.6043 0
+ 1.6044 0
+ 1.6045 0
+ 1.60452 0
+ 1.60454 0
+ 1.60456 0
+ 1.60458 0
+ 1.6046 0
+ 1.60462 0
+ 1.60464 0
+ 1.60466 0
+ 1.60468 0
+ 1.6047 0
+ 1.60472 0
+ 1.60474 0
+ 1.60476 0
+ 1.60478 0
+ 1.6048 0
+ 1.60482 0
+ 1.60484 0
+ 1.60486 0
+ 1.60488 0
+ 1.6049 0
+ 1.60492 0
+ 1.60494 0
+ 1.60496 0
+ 1.60498 0
+ 1.605 0
+ 1.60502 0
+ 1.60504 0
+ 1.60506 0
+ 1.60508 0
+ 1.6051 0
+ 1.60512 0
+ 1.60514 0
+ 1.60516 0
+ 1.60518 0
+ 1.6052 0
+ 1.60522 0
+ 1.60524 0
+ 1.60526 0
+ 1.60528 0
+ 1.6053 0
+ 1.60532 0
+ 1.60534 0
+ 1.60536 0
+ 1.60538 0
+ 1.6054 0
+ 1.60542 0
+ 1.60544 0
+ 1.60546 0
+ 1.60548 0
+ 1.6055 0
+ 1.60552 0
+ 1.60554 0
+ 1.60556 0
+ 1.60558 0
+ 1.6056 0
+ 1.60562 0
+ 1.60564 0
+ 1.60566 0
+ 1.60568 0
+ 1.6057 0
+ 1.60572 0
+ 1.60574 0
+ 1.60576 0
+ 1.60578 0
+ 1.6058 0
+ 1.60582 0
+ 1.60584 0
+ 1.60586 0
+ 1.60588 0
+ 1.6059 0
+ 1.60592 0
+ 1.60594 0
+ 1.60596 0
+ 1.60598 0
+ 1.606 0
+ 1.60602 0
+ 1.60604 0
+ 1.60606 0
+ 1.60608 0
+ 1.6061 0
+ 1.60612 0
+ 1.60614 0
+ 1.60616 0
+ 1.60618 0
+ 1.6062 0
+ 1.60622 0
+ 1.60624 0
+ 1.60626 0
+ 1.60628 0
+ 1.6063 0
+ 1.60632 0
+ 1.60634 0
+ 1.60636 0
+ 1.60638 0
+ 1.6064 0
+ 1.60642 0
+ 1.60644 0
+ 1.60646 0
+ 1.60648 0
+ 1.6065 0
+ 1.60652 0
+ 1.60654 0
+ 1.60656 0
+ 1.60658 0
+ 1.6066 0
+ 1.60662 0
+ 1.60664 0
+ 1.60666 0
+ 1.60668 0
+ 1.6067 0
+ 1.60672 0
+ 1.60674 0
+ 1.60676 0
+ 1.60678 0
+ 1.6068 0
+ 1.60682 0
+ 1.60684 0
+ 1.60686 0
+ 1.60688 0
+ 1.6069 0
+ 1.60692 0
+ 1.60694 0
+ 1.60696 0
+ 1.60698 0
+ 1.607 0
+ 1.6071 0
+ 1.6072 0
+ 1.6073 0
+ 1.6074 0
+ 1.6075 0
+ 1.6076 0
+ 1.6077 0
+ 1.6078 0
+ 1.6079 0
+ 1.608 0
+ 1.6081 0
+ 1.6082 0
+ 1.6083 0
+ 1.6084 0
+ 1.6085 0
+ 1.6086 0
+ 1.6087 0
+ 1.6088 0
+ 1.6089 0
+ 1.609 0
+ 1.6091 0
+ 1.6092 0
+ 1.6093 0
+ 1.6094 0
+ 1.6095 0
+ 1.6096 0
+ 1.6097 0
+ 1.6098 0
+ 1.6099 0
+ 1.61 0)
Rsteps STEPS 0 1meg

* The run's time for CI's sum per bench. This ngspice has no getrusage, so it prints elapsed time.
* The deck includes this file after its own .control, so that this one runs last.
.control
rusage totalcputime
.endc
