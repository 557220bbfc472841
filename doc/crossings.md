# Crossed corners

The sign-off corners pair slow devices with low supply and high temperature, and fast devices with
high supply and low temperature. The specification's ranges also allow the crossings below, so we
ran each block's shortest bench there once, outside CI. Every figure is from the schematic. A
crossing at ss, 1.14 V and -40 °C is the ss corner's own -40 °C run, since every row is held at
both temperatures at each corner.

| Crossing | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow and cold | ss | 1.14 V | -40 °C | wcs |
| fast and hot at low supply | ff | 1.14 V | 125 °C | bcs |
| passives against devices | ss | 1.14 V | -40 and 125 °C | bcs |
| passives against devices | ff | 1.26 V | -40 and 125 °C | wcs |
| skewed devices | mos_fs and mos_sf | 1.2 V | -40 and 125 °C | typical |

## Results

| Block | Bench | Crossing | Figures | Rows |
|---|---|---|---|---|
| charge pump | cp | ff, 1.14 V, 125 °C, bcs | mismatch 1.35 %, preset hold 6.6e-4 mV | met |
| charge pump | cp | ss, 1.14 V, -40 °C, bcs | mismatch 0.27 %, preset hold 1.2e-5 mV | met |
| charge pump | cp | ss, 1.14 V, 125 °C, bcs | mismatch 0.67 %, preset hold 1.7e-3 mV | met |
| charge pump | cp | ff, 1.26 V, -40 °C, wcs | mismatch 0.93 %, preset hold 2.4e-5 mV | met |
| charge pump | cp | ff, 1.26 V, 125 °C, wcs | mismatch 1.66 %, preset hold 5.3e-4 mV | met |
| regulator | ldo | ff, 1.14 V, 125 °C | bandwidth 102.2 MHz, margin 66.7°, dropout 20.2 mV, 10 kHz noise 63.5 nV/√Hz | met but ldo_noise, which is pending |
| detector | pfd | ff, 1.14 V, 125 °C | reset pulses 193.0 and 197.6 ps | met |
| ring | osc | ff, 1.14 V, 125 °C | fmin 303.6 MHz, fmax 1155.6 MHz, step 3.65 %, overlap 13.6 %, duty error 1.95 %, spacing 1.01 %, start 55.3 and 51.8 ns | met but ring_startup, which is pending |
| bias | bias | ff, 1.14 V, 125 °C | pump current times R 89.8 mV, start 0.37 µs | met |
| bias | bias | ss, 1.14 V, -40 °C, bcs | pump current times R 86.0 mV, start 0.95 µs | met |
| bias | bias | ss, 1.14 V, 125 °C, bcs | pump current times R 87.2 mV, start 0.48 µs | met |
| bias | bias | ff, 1.26 V, -40 °C, wcs | pump current times R 97.0 mV, start 0.82 µs | met |
| bias | bias | ff, 1.26 V, 125 °C, wcs | pump current times R 99.8 mV, start 0.47 µs | met, 0.2 mV inside the 100 mV limit |
| output buffer | outbuf | ff, 1.14 V, 125 °C | rise 133.4 ps, fall 133.9 ps, duty 49.4 % | met |
| window comparators | wcomp | ff, 1.14 V, 125 °C | offset 3.45 and -3.66 mV (3 sigma of 20 samples), decision 2.38 ns | met |
| loop | loop, settling and transistor runs | ff, 1.14 V, 125 °C | lock 22.4 ppm, model agreement 1.99 %, power 4.34 mW (band 37, count 176, setting 3) | met |
| drift | drift | ff, 1.14 V, -40 to 125 °C | 0 slips, 0 LOL, peak 0.090 UI (model) | met |
| divider | divider test, 9.25 | ss, 1.14 V, -40 °C | select margins 126.8 and 142.2 ps | met |
| divider | divider test, 9.25 and 11.75 | ff, 1.14 V, 125 °C | select margins 93.7 and 243.7 ps | inside the window (the 100 ps budget holds at ss only) |
| counter | counter alone, 876 MHz, N = 9 and 12 | ss, 1.14 V, -40 °C and ff, 1.14 V, 125 °C | counts right from every start | met |
| ring | osc | ss, 1.14 V, -40 °C, bcs | fmin 169.7 MHz, fmax 820.4 MHz, step 4.22 %, overlap 33.2 %, duty error 2.41 %, spacing 1.35 %, start 35.1 ns | met |
| ring | osc | ss, 1.14 V, 125 °C, bcs | fmin 174.9 MHz, fmax 745.8 MHz, step 4.02 %, overlap 20.6 %, duty error 1.90 %, spacing 1.57 %, start 19.4 ns | met |
| ring | osc | ff, 1.26 V, -40 °C, wcs | fmin 358.9 MHz, fmax 1649.2 MHz, step 4.53 %, overlap 16.9 %, duty error 2.41 %, spacing 0.73 %, start 17.3 ns | met |
| ring | osc | ff, 1.26 V, 125 °C, wcs | fmin 313.9 MHz, fmax 1342.6 MHz, step 4.31 %, overlap 11.3 %, duty error 1.85 %, spacing 0.81 %, start 10.1 ns | met |
| band capacitors | bank | ss, 1.14 V, bcs, and ff, 1.26 V, wcs, -40 and 125 °C | DNL -0.30 to -0.37 step | met |
| regulator | ldo | ss, 1.14 V, -40 and 125 °C, bcs | bandwidth 81.1 to 96.0 MHz, margin 66.7 to 67.1°, dropout 19.3 to 26.9 mV, 10 kHz noise 31.8 and 53.6 nV/√Hz | met but ldo_noise, which is pending |
| regulator | ldo | ff, 1.26 V, -40 and 125 °C, wcs | bandwidth 66.9 to 82.8 MHz, margin 68.8 to 70.6°, dropout 21.1 to 26.4 mV, 10 kHz noise 28.5 and 51.3 nV/√Hz | met but ldo_noise, which is pending |
| loop model over the ramp | model | ff, 1.14 V, -40 to 125 °C in 1 °C steps | bandwidth 2.003 to 2.145 MHz, peaking 1.20 dB (model, 989 CPU s) | met |
| loop model over the ramp | model | ss, 1.14 V, bcs, -40 to 125 °C in 1 °C steps | bandwidth 1.619 to 2.168 MHz, peaking 1.37 dB (model, 1044 CPU s) | met |
| loop model over the ramp | model | mos_fs, 1.2 V, typical passives, -40 to 125 °C in 1 °C steps | bandwidth 1.979 to 2.125 MHz, peaking 1.08 dB (model, 1025 CPU s) | met |
| loop model over the ramp | model | mos_sf, 1.2 V, typical passives, -40 to 125 °C in 1 °C steps | bandwidth 2.101 to 2.249 MHz, peaking 1.05 dB (model, 902 CPU s) | met |
| loop model | model | ff, 1.26 V, -40 and 125 °C, wcs | bandwidth 1.554 to 2.269 MHz, peaking 1.09 dB (model, the pump picked from the gain count before the tracked leg) | met |
| loop | loop, settling and transistor runs | ss, 1.14 V, 125 °C, bcs | lock 23.8 ppm, model agreement 1.44 %, power 3.66 mW (band 58, count 238, setting 2) | met |
| loop | loop, settling and transistor runs | ff, 1.26 V, -40 °C, wcs | lock 14.8 ppm, model agreement 1.94 %, power 4.88 mW (band 24, count 217, setting 2) | met |
| drift | drift | ss, 1.14 V, bcs, -40 to 125 °C | 0 slips, 0 LOL, peak 0.0008 UI (model) | met |
| drift | drift | ff, 1.26 V, wcs, -40 to 125 °C | 0 slips, 0 LOL, peak 0.147 UI after 6 band steps (model) | met |

The pump's crossings and the bias's crossings of passives against devices ran the whole deck by
hand with the kit's corner libraries. The regulator, detector, ring, bias, output buffer and
comparator crossings at ff and 1.14 V ran through `signoff sim` with the supply and temperature
set on the command line, as did the loop, model and drift benches at ff and 1.14 V (commit 1a9ea7c).
The ring, band capacitor, regulator, model, loop and drift crossings of passives against devices
ran each bench's own command or deck by hand on commit bc54c39, with a header that takes the
kit's device, resistor and capacitor libraries from different corners. The loop bench ran at one
temperature a crossing, 125 °C with ss devices and -40 °C with ff devices, as at the sign-off
corners.

With the pump on the tracked leg at setting 1, bench model meets both bandwidth rows and row
peaking at every crossing it ran, with the 5 % margin. The ff run at 1.14 V went through `signoff
sim signoff/dravik.toml model --corner ff --at vdd=1.14` on commit da16988. The ss run with bcs
passives and the skewed device corners mos_fs and mos_sf ran the bench's characterisation and
cases by hand on the same commit (a scratch script, not kept), with a header that takes the kit's
device, resistor and capacitor libraries from the corners named. With ss devices and bcs passives
the narrowest point is N = 9, m = 3, searched at -40 °C in band 52 (count 349) and held there at
setting 0, which the count's error reaches past the check's upper bound of 368; it keeps
1.619 MHz. At the skewed corners the pump's setting 1 runs 4.44 to 6.18 µA at mos_fs and 5.07 to
6.85 µA at mos_sf at VPRE, against 4.75 to 6.51 µA at tt, and the loop keeps 1.979 to 2.249 MHz.
Nothing else failed at a crossing that had not
failed at a sign-off corner.

## Not run

- The output buffer and window comparator benches were not run with passives against devices.
  The buffer's bench spine is a fixed RC, and neither cell holds a resistor or capacitor of the kit.
- The detector and the divider hold no resistor or capacitor of the kit, and were not run with
  passives against devices.
- The loop bench ran at one temperature for each crossing of passives against devices.
- Bench model with ff devices and wcs passives at 1.26 V was not rerun with the tracked pump, and
  the skewed device corners ran at 1.2 V only.
