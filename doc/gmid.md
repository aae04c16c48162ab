# gm/ID tables and ACM parameters of the NMOS and PMOS units

Generated file: `make gmid` runs `benches/gmid/gmid_extract.py`, which writes it to build/gmid/gmid.md; `make fresh` compares this committed copy with that one (ngspice 45, sky130A combined models under `$PDK_ROOT/sky130A/libs.tech/combined`, corners tt ss ff sf fs, temperatures -20, 27, 80 C). Do not edit by hand; rerun the target.

## Units and bench

- NMOS unit: `sky130_fd_pr__nfet_01v8`, W = 1.0 um, L = 4.0 um, S = W/L = 0.250, bulk at vss.
- PMOS unit: `sky130_fd_pr__pfet_01v8`, W = 2.0 um, L = 8.0 um, S = W/L = 0.250, bulk at its source.
- Bench `benches/gmid/gmid.sp`: |VGS| swept 0 to 1.8 V in 1 mV steps, source and bulk at 0, diode-connected (VDS = VGS) and at |VDS| = 0.9 V; one ngspice run per corner, temperature looped inside. Junction geometry from 0.29 um diffusion length. S uses the drawn W and L.
- Tables (not committed): `build/gmid/gmid_<unit>_<corner>.csv` with ID, ID/W, gm, gm/ID, gds and iF against VGS for both connections and all temperatures (gm/ID against ID is the same table read by its ID column); `build/gmid/acm_points.csv` and `build/gmid/acm_tc.csv` hold the numbers below at full precision.

## Method

ACM model of *Sub-1 V, 4 nA CMOS Voltage References with Digitally-Trimmable Temperature Coefficient*, section II: ID = S*ISQ*(iF - iR), (VP - VS)/UT = F(iF), F(i) = sqrt(1+i) - 2 + ln(sqrt(1+i) - 1), and eq. (7) VT = VT0 + KVT*T/TR with TR = 300 K.

This is the ACM extraction by the gm/ID 2/3 point, done on the diode-connected sweep with the device gm (dID/dVGS at fixed VDS) and the channel current, per unit, corner and temperature:

- n = 1/(UT * max gm/ID), the weak-inversion peak, searched over |VGS| >= 5 UT and ID >= 1 nA;
- in saturation gm/ID = 2/(n*UT*(1+sqrt(1+iF))) is 2/3 of the peak at iF = 3, so the current there is ID3 = 3*S*ISQ, giving ISQ;
- VT = VGS of the diode at ID3 (F(3) = 0, so VP = VS = 0);
- per unit and corner, least-squares line of VT against T over the three temperatures: KVT = TR*dVT/dT, VT0 = VT(TR) - KVT (the intercept at T = 0);
- zero-TC inversion level of the NMOS unit from eq. (9), F(iF) = -KVT/(n*UTR), with n from the least-squares line of n against T, read at TR, and UTR = k*TR/q.

In every sweep here the largest gm/ID lies at the lowest |VGS| searched (5 UT): the model has no flat weak-inversion plateau, gm/ID keeps rising slowly toward the lowest currents, so the peak, and with it n, ISQ and VT, depend on where the search stops. The main tables stop the search at ID = 1 nA, the low end of the currents the design runs at; the sensitivity tables give the same extraction with the peak searched down to 5 UT, with the current at that peak.

What the method neglects: mobility degradation (gm/ID in moderate and strong inversion is read as if mobility were constant, so ISQ and VT carry the field-dependent mobility of the point iF = 3), and DIBL of the diode connection (VT is taken at VDS = VGS near VT; the column "VT at VDS = 0.9 V", same method on the |VDS| = 0.9 V sweep, shows that shift). It also takes n as bias-independent, fixed at its peak, and assumes the device follows the ACM shape between the peak and iF = 3. The ACM - sim columns compare the saturated ACM VGS = VT + n*UT*F(iF), with the extracted parameters, to the simulated diode VGS; they are the only check of the fit made here. For the NMOS unit the simulated VGS at 10 nA is the operating point of a separate diode-connected instance fed by 10 nA (checked against the sweep to 1 mV); for the PMOS unit it is read from the diode sweep.

## Per unit, corner and temperature

| unit | corner | T (C) | n | ISQ (nA) | VT (V) | VT at VDS=0.9 V (V) | VGS at 10 nA (V) | gm/ID at 10 nA (1/V) | ACM - sim at 10 nA (mV) | max abs(ACM - sim), 1 nA to 1 uA (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| nmos | tt | -20 | 1.566 | 261.1 | 0.6500 | 0.6487 | 0.5264 | 26.92 | +3.0 | 4.7 |
| nmos | tt | 27 | 1.550 | 339.5 | 0.6373 | 0.6360 | 0.4824 | 23.31 | +2.4 | 3.9 |
| nmos | tt | 80 | 1.543 | 423.3 | 0.6243 | 0.6231 | 0.4331 | 20.08 | +2.1 | 3.7 |
| nmos | ss | -20 | 1.570 | 248.1 | 0.6681 | 0.6668 | 0.5461 | 26.83 | +2.9 | 4.5 |
| nmos | ss | 27 | 1.553 | 321.7 | 0.6552 | 0.6539 | 0.5024 | 23.25 | +2.3 | 3.8 |
| nmos | ss | 80 | 1.545 | 400.5 | 0.6422 | 0.6410 | 0.4535 | 20.04 | +1.9 | 3.5 |
| nmos | ff | -20 | 1.564 | 274.9 | 0.6321 | 0.6307 | 0.5067 | 27.01 | +3.1 | 4.7 |
| nmos | ff | 27 | 1.548 | 357.1 | 0.6193 | 0.6180 | 0.4624 | 23.37 | +2.5 | 4.1 |
| nmos | ff | 80 | 1.541 | 446.1 | 0.6064 | 0.6052 | 0.4127 | 20.12 | +2.2 | 3.8 |
| nmos | sf | -20 | 1.566 | 261.9 | 0.6170 | 0.6155 | 0.4933 | 26.93 | +2.9 | 4.6 |
| nmos | sf | 27 | 1.551 | 340.8 | 0.6042 | 0.6028 | 0.4492 | 23.32 | +2.3 | 3.9 |
| nmos | sf | 80 | 1.543 | 425.6 | 0.5913 | 0.5898 | 0.3998 | 20.08 | +2.0 | 3.6 |
| nmos | fs | -20 | 1.567 | 261 | 0.6832 | 0.6820 | 0.5596 | 26.92 | +3.0 | 4.6 |
| nmos | fs | 27 | 1.550 | 337.8 | 0.6703 | 0.6693 | 0.5156 | 23.30 | +2.4 | 4.0 |
| nmos | fs | 80 | 1.543 | 420.8 | 0.6574 | 0.6563 | 0.4664 | 20.07 | +2.1 | 3.8 |
| pmos | tt | -20 | 2.304 | 221.2 | 1.1947 | 1.1947 | 1.0343 | 19.90 | -8.5 | 20.3 |
| pmos | tt | 27 | 2.164 | 214.3 | 1.1246 | 1.1247 | 0.9427 | 17.05 | -4.2 | 19.3 |
| pmos | tt | 80 | 1.872 | 151.1 | 1.0154 | 1.0155 | 0.8407 | 15.16 | +6.2 | 15.2 |
| pmos | ss | -20 | 2.303 | 215.5 | 1.2045 | 1.2045 | 1.0455 | 19.90 | -8.4 | 21.1 |
| pmos | ss | 27 | 2.167 | 209.8 | 1.1347 | 1.1348 | 0.9540 | 17.05 | -4.4 | 20.2 |
| pmos | ss | 80 | 1.878 | 148.7 | 1.0259 | 1.0260 | 0.8520 | 15.15 | +5.8 | 14.6 |
| pmos | ff | -20 | 2.304 | 226.9 | 1.1848 | 1.1848 | 1.0231 | 19.89 | -8.5 | 19.6 |
| pmos | ff | 27 | 2.160 | 218.9 | 1.1144 | 1.1145 | 0.9314 | 17.04 | -4.0 | 18.5 |
| pmos | ff | 80 | 1.867 | 153.5 | 1.0049 | 1.0050 | 0.8294 | 15.18 | +6.5 | 15.7 |
| pmos | sf | -20 | 2.304 | 219.5 | 1.2342 | 1.2342 | 1.0742 | 19.89 | -8.5 | 20.7 |
| pmos | sf | 27 | 2.165 | 212.7 | 1.1642 | 1.1643 | 0.9827 | 17.04 | -4.3 | 19.7 |
| pmos | sf | 80 | 1.873 | 149.9 | 1.0552 | 1.0552 | 0.8809 | 15.16 | +6.1 | 15.1 |
| pmos | fs | -20 | 2.303 | 222.8 | 1.1551 | 1.1552 | 0.9945 | 19.90 | -8.5 | 20.0 |
| pmos | fs | 27 | 2.163 | 215.9 | 1.0850 | 1.0850 | 0.9027 | 17.05 | -4.2 | 19.0 |
| pmos | fs | 80 | 1.871 | 152.3 | 0.9757 | 0.9757 | 0.8006 | 15.17 | +6.3 | 15.3 |

## Per unit and corner

| unit | corner | KVT (mV) | VT0 (V) | n at TR | max VT residual of the line (mV) |
|---|---|---|---|---|---|
| nmos | tt | -77.0 | 0.7148 | 1.554 | 0.44 |
| nmos | ss | -77.7 | 0.7335 | 1.556 | 0.47 |
| nmos | ff | -76.9 | 0.6967 | 1.551 | 0.48 |
| nmos | sf | -77.0 | 0.6817 | 1.554 | 0.45 |
| nmos | fs | -77.5 | 0.7484 | 1.554 | 0.51 |
| pmos | tt | -539.4 | 1.6549 | 2.122 | 9.43 |
| pmos | ss | -537.6 | 1.6632 | 2.125 | 9.42 |
| pmos | ff | -541.2 | 1.6465 | 2.120 | 9.44 |
| pmos | sf | -538.8 | 1.6939 | 2.123 | 9.42 |
| pmos | fs | -540.0 | 1.6158 | 2.122 | 9.43 |

## NMOS unit: zero-TC inversion level and 10 nA diode

| corner | zero-TC iF (eq. 9) | unit ID at that iF, 27 C (nA) | zero-TC iF, deep-WI peak | VGS at 10 nA, -20 C (V) | VGS at 10 nA, 27 C (V) | VGS at 10 nA, 80 C (V) |
|---|---|---|---|---|---|---|
| tt | 8.93 | 758 | 8.23 | 0.5264 | 0.4824 | 0.4331 |
| ss | 8.99 | 723 | 8.39 | 0.5461 | 0.5024 | 0.4535 |
| ff | 8.93 | 797 | 8.03 | 0.5067 | 0.4624 | 0.4127 |
| sf | 8.93 | 761 | 7.83 | 0.4933 | 0.4492 | 0.3998 |
| fs | 8.98 | 759 | 8.52 | 0.5596 | 0.5156 | 0.4664 |

## Fit of the ACM to the model

- NMOS unit: the largest abs(ACM - sim) over 1 nA to 1 uA is 4.7 mV (ff, -20 C) with the peak searched from 1 nA, and 13.7 mV (fs, 80 C) with the peak searched down to 5 UT.
- PMOS unit: the largest abs(ACM - sim) over 1 nA to 1 uA is 21.1 mV (ss, -20 C) with the peak searched from 1 nA, and 5965.0 mV (ss, -20 C) with the peak searched down to 5 UT.

PMOS unit: gm/ID does not fall in one step from its weak-inversion value to strong inversion in this model. At tt, 27 C it is 30.3 /V at |VGS| = 0.130 V (ID = 7.2e-18 A), 17.9 /V at |VGS| = 0.809 V (the peak at or above 1 nA) and 17.0 /V at 10 nA, a second, flatter region before moderate inversion (see the CSV table). Taken from the lowest-current peak, the 2/3 point lands on that step (ISQ = 0.39 nA) and the ACM misses the simulated VGS by up to 2830 mV; taken from the design current range, n is the slope of the second region (2.16), not a physical slope factor, and it moves with temperature. Use the CSV tables, not the ACM numbers, for this unit where accuracy matters. Nonphysical gm/ID curves of the kit's MOSFET models are the subject of an open issue in the SkyWater PDK repository, "MOSFET models show nonphysical gm/ID behavior"; whether it is the same effect was not checked here.

## Sensitivity: peak searched down to 5 UT

| unit | corner | T (C) | peak at VGS (V) | ID at peak (A) | n | ISQ (nA) | VT (V) | max abs(ACM - sim), 1 nA to 1 uA (mV) |
|---|---|---|---|---|---|---|---|---|
| nmos | tt | -20 | 0.110 | 2.9e-14 | 1.457 | 187.3 | 0.6337 | 12.9 |
| nmos | tt | 27 | 0.130 | 1.2e-12 | 1.460 | 264 | 0.6227 | 13.2 |
| nmos | tt | 80 | 0.153 | 2.4e-11 | 1.472 | 351.7 | 0.6116 | 13.0 |
| nmos | ss | -20 | 0.110 | 1.6e-14 | 1.457 | 175.9 | 0.6512 | 12.8 |
| nmos | ss | 27 | 0.130 | 6.9e-13 | 1.459 | 247.8 | 0.6400 | 13.2 |
| nmos | ss | 80 | 0.153 | 1.5e-11 | 1.469 | 328.6 | 0.6286 | 13.3 |
| nmos | ff | -20 | 0.110 | 5.3e-14 | 1.457 | 198.8 | 0.6161 | 12.9 |
| nmos | ff | 27 | 0.130 | 2.0e-12 | 1.461 | 280.3 | 0.6052 | 13.1 |
| nmos | ff | 80 | 0.153 | 3.7e-11 | 1.475 | 375.7 | 0.5946 | 12.6 |
| nmos | sf | -20 | 0.110 | 8.2e-14 | 1.457 | 188.1 | 0.6007 | 12.8 |
| nmos | sf | 27 | 0.130 | 2.8e-12 | 1.462 | 266.7 | 0.5899 | 12.9 |
| nmos | sf | 80 | 0.153 | 5.0e-11 | 1.478 | 360.2 | 0.5798 | 12.1 |
| nmos | fs | -20 | 0.110 | 1.0e-14 | 1.456 | 186.5 | 0.6667 | 12.9 |
| nmos | fs | 27 | 0.130 | 4.8e-13 | 1.458 | 261.7 | 0.6555 | 13.3 |
| nmos | fs | 80 | 0.153 | 1.1e-11 | 1.467 | 344.9 | 0.6438 | 13.7 |
| pmos | tt | -20 | 0.110 | 6.1e-21 | 1.274 | 0.07556 | 0.7783 | 5875.1 |
| pmos | tt | 27 | 0.130 | 7.2e-18 | 1.274 | 0.3874 | 0.7435 | 2830.3 |
| pmos | tt | 80 | 0.153 | 2.3e-15 | 1.275 | 1.673 | 0.7103 | 1387.0 |
| pmos | ss | -20 | 0.110 | 4.1e-21 | 1.274 | 0.07333 | 0.7881 | 5965.0 |
| pmos | ss | 27 | 0.130 | 5.2e-18 | 1.274 | 0.3752 | 0.7529 | 2877.8 |
| pmos | ss | 80 | 0.153 | 1.8e-15 | 1.275 | 1.615 | 0.7193 | 1414.1 |
| pmos | ff | -20 | 0.110 | 9.0e-21 | 1.275 | 0.0778 | 0.7685 | 5788.7 |
| pmos | ff | 27 | 0.130 | 1.0e-17 | 1.275 | 0.3995 | 0.7340 | 2784.6 |
| pmos | ff | 80 | 0.153 | 3.0e-15 | 1.276 | 1.731 | 0.7012 | 1360.9 |
| pmos | sf | -20 | 0.110 | 1.5e-21 | 1.274 | 0.07518 | 0.8179 | 5889.8 |
| pmos | sf | 27 | 0.130 | 2.2e-18 | 1.274 | 0.3846 | 0.7831 | 2840.3 |
| pmos | sf | 80 | 0.153 | 8.3e-16 | 1.275 | 1.652 | 0.7497 | 1395.8 |
| pmos | fs | -20 | 0.110 | 2.5e-20 | 1.274 | 0.07588 | 0.7386 | 5862.6 |
| pmos | fs | 27 | 0.130 | 2.4e-17 | 1.275 | 0.39 | 0.7039 | 2820.9 |
| pmos | fs | 80 | 0.153 | 6.5e-15 | 1.276 | 1.696 | 0.6710 | 1376.9 |

| unit | corner | KVT (mV) | VT0 (V) | n at TR | max VT residual of the line (mV) |
|---|---|---|---|---|---|
| nmos | tt | -66.1 | 0.6892 | 1.462 | 0.44 |
| nmos | ss | -67.6 | 0.7080 | 1.461 | 0.35 |
| nmos | ff | -64.3 | 0.6701 | 1.464 | 0.54 |
| nmos | sf | -62.5 | 0.6531 | 1.465 | 0.62 |
| nmos | fs | -68.7 | 0.7245 | 1.460 | 0.30 |
| pmos | tt | -203.6 | 0.9491 | 1.275 | 1.90 |
| pmos | ss | -205.8 | 0.9607 | 1.274 | 1.88 |
| pmos | ff | -201.5 | 0.9375 | 1.275 | 1.93 |
| pmos | sf | -204.3 | 0.9893 | 1.275 | 1.84 |
| pmos | fs | -202.5 | 0.9085 | 1.275 | 1.99 |
