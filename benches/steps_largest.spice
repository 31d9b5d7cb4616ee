* Step control, written by python3 -m andelo.steps from its own tables: rewrite it there.
* Corners of a zero-volt source on a bench node outside the IP, so that no long step is
* taken into a DET edge:
*   0 to 1 ms every 10 us, supply and bias turn-on
*   0 to 10 ms every 100 us, power-up, where AOUT swings from rail to rail and DET follows
*   10 to 50 ms every 500 us, settling after the power-up, between steps of up to 2 ms
*   350.5 to 360 ms every 100 us, beat at 350 ms: trip and release
*   350.7 to 351.6 ms every 20 us, where the beats trip or release
*   354.8 to 357 ms every 20 us, where the beats trip or release
*   360 to 395 ms every 500 us, the kick after the beat's fall
*   600.5 to 610 ms every 100 us, beat at 600 ms: trip and release
*   600.7 to 601.6 ms every 20 us, where the beats trip or release
*   604.8 to 607 ms every 20 us, where the beats trip or release
*   610 to 645 ms every 500 us, the kick after the beat's fall
*   850.5 to 860 ms every 100 us, beat at 850 ms: trip and release
*   850.7 to 851.6 ms every 20 us, where the beats trip or release
*   854.8 to 857 ms every 20 us, where the beats trip or release
*   860 to 895 ms every 500 us, the kick after the beat's fall
*   1100.5 to 1110 ms every 100 us, beat at 1100 ms: trip and release
*   1100.7 to 1101.6 ms every 20 us, where the beats trip or release
*   1104.8 to 1107 ms every 20 us, where the beats trip or release
*   1110 to 1145 ms every 500 us, the kick after the beat's fall
*   1350.5 to 1360 ms every 100 us, beat at 1350 ms: trip and release
*   1350.7 to 1351.6 ms every 20 us, where the beats trip or release
*   1354.8 to 1357 ms every 20 us, where the beats trip or release
*   1360 to 1395 ms every 500 us, the kick after the beat's fall
*   1600.5 to 1610 ms every 100 us, beat at 1600 ms: trip and release
*   1600.7 to 1601.6 ms every 20 us, where the beats trip or release
*   1604.8 to 1607 ms every 20 us, where the beats trip or release
*   1610 to 1645 ms every 500 us, the kick after the beat's fall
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
+ 0.35072 0
+ 0.35074 0
+ 0.35076 0
+ 0.35078 0
+ 0.3508 0
+ 0.35082 0
+ 0.35084 0
+ 0.35086 0
+ 0.35088 0
+ 0.3509 0
+ 0.35092 0
+ 0.35094 0
+ 0.35096 0
+ 0.35098 0
+ 0.351 0
+ 0.35102 0
+ 0.35104 0
+ 0.35106 0
+ 0.35108 0
+ 0.3511 0
+ 0.35112 0
+ 0.35114 0
+ 0.35116 0
+ 0.35118 0
+ 0.3512 0
+ 0.35122 0
+ 0.35124 0
+ 0.35126 0
+ 0.35128 0
+ 0.3513 0
+ 0.35132 0
+ 0.35134 0
+ 0.35136 0
+ 0.35138 0
+ 0.3514 0
+ 0.35142 0
+ 0.35144 0
+ 0.35146 0
+ 0.35148 0
+ 0.3515 0
+ 0.35152 0
+ 0.35154 0
+ 0.35156 0
+ 0.35158 0
+ 0.3516 0
+ 0.3517 0
+ 0.3518 0
+ 0.3519 0
+ 0.352 0
+ 0.3521 0
+ 0.3522 0
+ 0.3523 0
+ 0.3524 0
+ 0.3525 0
+ 0.3526 0
+ 0.3527 0
+ 0.3528 0
+ 0.3529 0
+ 0.353 0
+ 0.3531 0
+ 0.3532 0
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
+ 0.3546 0
+ 0.3547 0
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
+ 0.3605 0
+ 0.361 0
+ 0.3615 0
+ 0.362 0
+ 0.3625 0
+ 0.363 0
+ 0.3635 0
+ 0.364 0
+ 0.3645 0
+ 0.365 0
+ 0.3655 0
+ 0.366 0
+ 0.3665 0
+ 0.367 0
+ 0.3675 0
+ 0.368 0
+ 0.3685 0
+ 0.369 0
+ 0.3695 0
+ 0.37 0
+ 0.3705 0
+ 0.371 0
+ 0.3715 0
+ 0.372 0
+ 0.3725 0
+ 0.373 0
+ 0.3735 0
+ 0.374 0
+ 0.3745 0
+ 0.375 0
+ 0.3755 0
+ 0.376 0
+ 0.3765 0
+ 0.377 0
+ 0.3775 0
+ 0.378 0
+ 0.3785 0
+ 0.379 0
+ 0.3795 0
+ 0.38 0
+ 0.3805 0
+ 0.381 0
+ 0.3815 0
+ 0.382 0
+ 0.3825 0
+ 0.383 0
+ 0.3835 0
+ 0.384 0
+ 0.3845 0
+ 0.385 0
+ 0.3855 0
+ 0.386 0
+ 0.3865 0
+ 0.387 0
+ 0.3875 0
+ 0.388 0
+ 0.3885 0
+ 0.389 0
+ 0.3895 0
+ 0.39 0
+ 0.3905 0
+ 0.391 0
+ 0.3915 0
+ 0.392 0
+ 0.3925 0
+ 0.393 0
+ 0.3935 0
+ 0.394 0
+ 0.3945 0
+ 0.395 0
+ 0.6005 0
+ 0.6006 0
+ 0.6007 0
+ 0.60072 0
+ 0.60074 0
+ 0.60076 0
+ 0.60078 0
+ 0.6008 0
+ 0.60082 0
+ 0.60084 0
+ 0.60086 0
+ 0.60088 0
+ 0.6009 0
+ 0.60092 0
+ 0.60094 0
+ 0.60096 0
+ 0.60098 0
+ 0.601 0
+ 0.60102 0
+ 0.60104 0
+ 0.60106 0
+ 0.60108 0
+ 0.6011 0
+ 0.60112 0
+ 0.60114 0
+ 0.60116 0
+ 0.60118 0
+ 0.6012 0
+ 0.60122 0
+ 0.60124 0
+ 0.60126 0
+ 0.60128 0
+ 0.6013 0
+ 0.60132 0
+ 0.60134 0
+ 0.60136 0
+ 0.60138 0
+ 0.6014 0
+ 0.60142 0
+ 0.60144 0
+ 0.60146 0
+ 0.60148 0
+ 0.6015 0
+ 0.60152 0
+ 0.60154 0
+ 0.60156 0
+ 0.60158 0
+ 0.6016 0
+ 0.6017 0
+ 0.6018 0
+ 0.6019 0
+ 0.602 0
+ 0.6021 0
+ 0.6022 0
+ 0.6023 0
+ 0.6024 0
+ 0.6025 0
+ 0.6026 0
+ 0.6027 0
+ 0.6028 0
+ 0.6029 0
+ 0.603 0
+ 0.6031 0
+ 0.6032 0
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
+ 0.6046 0
+ 0.6047 0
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
+ 0.6105 0
+ 0.611 0
+ 0.6115 0
+ 0.612 0
+ 0.6125 0
+ 0.613 0
+ 0.6135 0
+ 0.614 0
+ 0.6145 0
+ 0.615 0
+ 0.6155 0
+ 0.616 0
+ 0.6165 0
+ 0.617 0
+ 0.6175 0
+ 0.618 0
+ 0.6185 0
+ 0.619 0
+ 0.6195 0
+ 0.62 0
+ 0.6205 0
+ 0.621 0
+ 0.6215 0
+ 0.622 0
+ 0.6225 0
+ 0.623 0
+ 0.6235 0
+ 0.624 0
+ 0.6245 0
+ 0.625 0
+ 0.6255 0
+ 0.626 0
+ 0.6265 0
+ 0.627 0
+ 0.6275 0
+ 0.628 0
+ 0.6285 0
+ 0.629 0
+ 0.6295 0
+ 0.63 0
+ 0.6305 0
+ 0.631 0
+ 0.6315 0
+ 0.632 0
+ 0.6325 0
+ 0.633 0
+ 0.6335 0
+ 0.634 0
+ 0.6345 0
+ 0.635 0
+ 0.6355 0
+ 0.636 0
+ 0.6365 0
+ 0.637 0
+ 0.6375 0
+ 0.638 0
+ 0.6385 0
+ 0.639 0
+ 0.6395 0
+ 0.64 0
+ 0.6405 0
+ 0.641 0
+ 0.6415 0
+ 0.642 0
+ 0.6425 0
+ 0.643 0
+ 0.6435 0
+ 0.644 0
+ 0.6445 0
+ 0.645 0
+ 0.8505 0
+ 0.8506 0
+ 0.8507 0
+ 0.85072 0
+ 0.85074 0
+ 0.85076 0
+ 0.85078 0
+ 0.8508 0
+ 0.85082 0
+ 0.85084 0
+ 0.85086 0
+ 0.85088 0
+ 0.8509 0
+ 0.85092 0
+ 0.85094 0
+ 0.85096 0
+ 0.85098 0
+ 0.851 0
+ 0.85102 0
+ 0.85104 0
+ 0.85106 0
+ 0.85108 0
+ 0.8511 0
+ 0.85112 0
+ 0.85114 0
+ 0.85116 0
+ 0.85118 0
+ 0.8512 0
+ 0.85122 0
+ 0.85124 0
+ 0.85126 0
+ 0.85128 0
+ 0.8513 0
+ 0.85132 0
+ 0.85134 0
+ 0.85136 0
+ 0.85138 0
+ 0.8514 0
+ 0.85142 0
+ 0.85144 0
+ 0.85146 0
+ 0.85148 0
+ 0.8515 0
+ 0.85152 0
+ 0.85154 0
+ 0.85156 0
+ 0.85158 0
+ 0.8516 0
+ 0.8517 0
+ 0.8518 0
+ 0.8519 0
+ 0.852 0
+ 0.8521 0
+ 0.8522 0
+ 0.8523 0
+ 0.8524 0
+ 0.8525 0
+ 0.8526 0
+ 0.8527 0
+ 0.8528 0
+ 0.8529 0
+ 0.853 0
+ 0.8531 0
+ 0.8532 0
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
+ 0.8546 0
+ 0.8547 0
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
+ 0.8605 0
+ 0.861 0
+ 0.8615 0
+ 0.862 0
+ 0.8625 0
+ 0.863 0
+ 0.8635 0
+ 0.864 0
+ 0.8645 0
+ 0.865 0
+ 0.8655 0
+ 0.866 0
+ 0.8665 0
+ 0.867 0
+ 0.8675 0
+ 0.868 0
+ 0.8685 0
+ 0.869 0
+ 0.8695 0
+ 0.87 0
+ 0.8705 0
+ 0.871 0
+ 0.8715 0
+ 0.872 0
+ 0.8725 0
+ 0.873 0
+ 0.8735 0
+ 0.874 0
+ 0.8745 0
+ 0.875 0
+ 0.8755 0
+ 0.876 0
+ 0.8765 0
+ 0.877 0
+ 0.8775 0
+ 0.878 0
+ 0.8785 0
+ 0.879 0
+ 0.8795 0
+ 0.88 0
+ 0.8805 0
+ 0.881 0
+ 0.8815 0
+ 0.882 0
+ 0.8825 0
+ 0.883 0
+ 0.8835 0
+ 0.884 0
+ 0.8845 0
+ 0.885 0
+ 0.8855 0
+ 0.886 0
+ 0.8865 0
+ 0.887 0
+ 0.8875 0
+ 0.888 0
+ 0.8885 0
+ 0.889 0
+ 0.8895 0
+ 0.89 0
+ 0.8905 0
+ 0.891 0
+ 0.8915 0
+ 0.892 0
+ 0.8925 0
+ 0.893 0
+ 0.8935 0
+ 0.894 0
+ 0.8945 0
+ 0.895 0
+ 1.1005 0
+ 1.1006 0
+ 1.1007 0
+ 1.10072 0
+ 1.10074 0
+ 1.10076 0
+ 1.10078 0
+ 1.1008 0
+ 1.10082 0
+ 1.10084 0
+ 1.10086 0
+ 1.10088 0
+ 1.1009 0
+ 1.10092 0
+ 1.10094 0
+ 1.10096 0
+ 1.10098 0
+ 1.101 0
+ 1.10102 0
+ 1.10104 0
+ 1.10106 0
+ 1.10108 0
+ 1.1011 0
+ 1.10112 0
+ 1.10114 0
+ 1.10116 0
+ 1.10118 0
+ 1.1012 0
+ 1.10122 0
+ 1.10124 0
+ 1.10126 0
+ 1.10128 0
+ 1.1013 0
+ 1.10132 0
+ 1.10134 0
+ 1.10136 0
+ 1.10138 0
+ 1.1014 0
+ 1.10142 0
+ 1.10144 0
+ 1.10146 0
+ 1.10148 0
+ 1.1015 0
+ 1.10152 0
+ 1.10154 0
+ 1.10156 0
+ 1.10158 0
+ 1.1016 0
+ 1.1017 0
+ 1.1018 0
+ 1.1019 0
+ 1.102 0
+ 1.1021 0
+ 1.1022 0
+ 1.1023 0
+ 1.1024 0
+ 1.1025 0
+ 1.1026 0
+ 1.1027 0
+ 1.1028 0
+ 1.1029 0
+ 1.103 0
+ 1.1031 0
+ 1.1032 0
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
+ 1.1046 0
+ 1.1047 0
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
+ 1.1105 0
+ 1.111 0
+ 1.1115 0
+ 1.112 0
+ 1.1125 0
+ 1.113 0
+ 1.1135 0
+ 1.114 0
+ 1.1145 0
+ 1.115 0
+ 1.1155 0
+ 1.116 0
+ 1.1165 0
+ 1.117 0
+ 1.1175 0
+ 1.118 0
+ 1.1185 0
+ 1.119 0
+ 1.1195 0
+ 1.12 0
+ 1.1205 0
+ 1.121 0
+ 1.1215 0
+ 1.122 0
+ 1.1225 0
+ 1.123 0
+ 1.1235 0
+ 1.124 0
+ 1.1245 0
+ 1.125 0
+ 1.1255 0
+ 1.126 0
+ 1.1265 0
+ 1.127 0
+ 1.1275 0
+ 1.128 0
+ 1.1285 0
+ 1.129 0
+ 1.1295 0
+ 1.13 0
+ 1.1305 0
+ 1.131 0
+ 1.1315 0
+ 1.132 0
+ 1.1325 0
+ 1.133 0
+ 1.1335 0
+ 1.134 0
+ 1.1345 0
+ 1.135 0
+ 1.1355 0
+ 1.136 0
+ 1.1365 0
+ 1.137 0
+ 1.1375 0
+ 1.138 0
+ 1.1385 0
+ 1.139 0
+ 1.1395 0
+ 1.14 0
+ 1.1405 0
+ 1.141 0
+ 1.1415 0
+ 1.142 0
+ 1.1425 0
+ 1.143 0
+ 1.1435 0
+ 1.144 0
+ 1.1445 0
+ 1.145 0
+ 1.3505 0
+ 1.3506 0
+ 1.3507 0
+ 1.35072 0
+ 1.35074 0
+ 1.35076 0
+ 1.35078 0
+ 1.3508 0
+ 1.35082 0
+ 1.35084 0
+ 1.35086 0
+ 1.35088 0
+ 1.3509 0
+ 1.35092 0
+ 1.35094 0
+ 1.35096 0
+ 1.35098 0
+ 1.351 0
+ 1.35102 0
+ 1.35104 0
+ 1.35106 0
+ 1.35108 0
+ 1.3511 0
+ 1.35112 0
+ 1.35114 0
+ 1.35116 0
+ 1.35118 0
+ 1.3512 0
+ 1.35122 0
+ 1.35124 0
+ 1.35126 0
+ 1.35128 0
+ 1.3513 0
+ 1.35132 0
+ 1.35134 0
+ 1.35136 0
+ 1.35138 0
+ 1.3514 0
+ 1.35142 0
+ 1.35144 0
+ 1.35146 0
+ 1.35148 0
+ 1.3515 0
+ 1.35152 0
+ 1.35154 0
+ 1.35156 0
+ 1.35158 0
+ 1.3516 0
+ 1.3517 0
+ 1.3518 0
+ 1.3519 0
+ 1.352 0
+ 1.3521 0
+ 1.3522 0
+ 1.3523 0
+ 1.3524 0
+ 1.3525 0
+ 1.3526 0
+ 1.3527 0
+ 1.3528 0
+ 1.3529 0
+ 1.353 0
+ 1.3531 0
+ 1.3532 0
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
+ 1.3546 0
+ 1.3547 0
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
+ 1.3605 0
+ 1.361 0
+ 1.3615 0
+ 1.362 0
+ 1.3625 0
+ 1.363 0
+ 1.3635 0
+ 1.364 0
+ 1.3645 0
+ 1.365 0
+ 1.3655 0
+ 1.366 0
+ 1.3665 0
+ 1.367 0
+ 1.3675 0
+ 1.368 0
+ 1.3685 0
+ 1.369 0
+ 1.3695 0
+ 1.37 0
+ 1.3705 0
+ 1.371 0
+ 1.3715 0
+ 1.372 0
+ 1.3725 0
+ 1.373 0
+ 1.3735 0
+ 1.374 0
+ 1.3745 0
+ 1.375 0
+ 1.3755 0
+ 1.376 0
+ 1.3765 0
+ 1.377 0
+ 1.3775 0
+ 1.378 0
+ 1.3785 0
+ 1.379 0
+ 1.3795 0
+ 1.38 0
+ 1.3805 0
+ 1.381 0
+ 1.3815 0
+ 1.382 0
+ 1.3825 0
+ 1.383 0
+ 1.3835 0
+ 1.384 0
+ 1.3845 0
+ 1.385 0
+ 1.3855 0
+ 1.386 0
+ 1.3865 0
+ 1.387 0
+ 1.3875 0
+ 1.388 0
+ 1.3885 0
+ 1.389 0
+ 1.3895 0
+ 1.39 0
+ 1.3905 0
+ 1.391 0
+ 1.3915 0
+ 1.392 0
+ 1.3925 0
+ 1.393 0
+ 1.3935 0
+ 1.394 0
+ 1.3945 0
+ 1.395 0
+ 1.6005 0
+ 1.6006 0
+ 1.6007 0
+ 1.60072 0
+ 1.60074 0
+ 1.60076 0
+ 1.60078 0
+ 1.6008 0
+ 1.60082 0
+ 1.60084 0
+ 1.60086 0
+ 1.60088 0
+ 1.6009 0
+ 1.60092 0
+ 1.60094 0
+ 1.60096 0
+ 1.60098 0
+ 1.601 0
+ 1.60102 0
+ 1.60104 0
+ 1.60106 0
+ 1.60108 0
+ 1.6011 0
+ 1.60112 0
+ 1.60114 0
+ 1.60116 0
+ 1.60118 0
+ 1.6012 0
+ 1.60122 0
+ 1.60124 0
+ 1.60126 0
+ 1.60128 0
+ 1.6013 0
+ 1.60132 0
+ 1.60134 0
+ 1.60136 0
+ 1.60138 0
+ 1.6014 0
+ 1.60142 0
+ 1.60144 0
+ 1.60146 0
+ 1.60148 0
+ 1.6015 0
+ 1.60152 0
+ 1.60154 0
+ 1.60156 0
+ 1.60158 0
+ 1.6016 0
+ 1.6017 0
+ 1.6018 0
+ 1.6019 0
+ 1.602 0
+ 1.6021 0
+ 1.6022 0
+ 1.6023 0
+ 1.6024 0
+ 1.6025 0
+ 1.6026 0
+ 1.6027 0
+ 1.6028 0
+ 1.6029 0
+ 1.603 0
+ 1.6031 0
+ 1.6032 0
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
+ 1.6046 0
+ 1.6047 0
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
+ 1.61 0
+ 1.6105 0
+ 1.611 0
+ 1.6115 0
+ 1.612 0
+ 1.6125 0
+ 1.613 0
+ 1.6135 0
+ 1.614 0
+ 1.6145 0
+ 1.615 0
+ 1.6155 0
+ 1.616 0
+ 1.6165 0
+ 1.617 0
+ 1.6175 0
+ 1.618 0
+ 1.6185 0
+ 1.619 0
+ 1.6195 0
+ 1.62 0
+ 1.6205 0
+ 1.621 0
+ 1.6215 0
+ 1.622 0
+ 1.6225 0
+ 1.623 0
+ 1.6235 0
+ 1.624 0
+ 1.6245 0
+ 1.625 0
+ 1.6255 0
+ 1.626 0
+ 1.6265 0
+ 1.627 0
+ 1.6275 0
+ 1.628 0
+ 1.6285 0
+ 1.629 0
+ 1.6295 0
+ 1.63 0
+ 1.6305 0
+ 1.631 0
+ 1.6315 0
+ 1.632 0
+ 1.6325 0
+ 1.633 0
+ 1.6335 0
+ 1.634 0
+ 1.6345 0
+ 1.635 0
+ 1.6355 0
+ 1.636 0
+ 1.6365 0
+ 1.637 0
+ 1.6375 0
+ 1.638 0
+ 1.6385 0
+ 1.639 0
+ 1.6395 0
+ 1.64 0
+ 1.6405 0
+ 1.641 0
+ 1.6415 0
+ 1.642 0
+ 1.6425 0
+ 1.643 0
+ 1.6435 0
+ 1.644 0
+ 1.6445 0
+ 1.645 0)
Rsteps STEPS 0 1meg

* The run's time for CI's sum per bench. This ngspice has no getrusage, so it prints elapsed time.
* The deck includes this file after its own .control, so that this one runs last.
.control
rusage totalcputime
.endc
