# Crossed corners

The three sign-off corners pair the slow transistors with the low supply and the cold end, and the fast ones with the high supply and the hot end. The specification's ranges also allow the other pairings, so each block's shortest bench was run once at six crossed corners, outside CI. Every figure below comes from

```
make crossings
```

which runs `signoff sim runs/crossings.toml regulation well_level psrr ea_window ff_loop level_loop --corner ss_hot,ff_cold,ff_low,ss_high,ff_rc_wcs,ss_rc_bcs --samples 0`, with pass_device, level_shift and ff_amp simulated from their extracted layouts and every other block from its schematic. No mismatch was simulated at these corners.

| corner | transistors | supply | temperature | resistors and capacitors |
| --- | --- | --- | --- | --- |
| ss_hot | ss | 1.15 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | 0 C | bcs |
| ff_low | ff | 1.15 V | 85 C | bcs |
| ss_high | ss | 1.32 V | 0 C | wcs |
| ff_rc_wcs | ff | 1.32 V | 85 C | wcs |
| ss_rc_bcs | ss | 1.15 V | 0 C | bcs |

## Rows

| row (limit) | ss_hot | ff_cold | ff_low | ss_high | ff_rc_wcs | ss_rc_bcs |
| --- | --- | --- | --- | --- | --- | --- |
| psrr_10hz (at least 46 dB) | 56.3 | 66.8 | 61.1 | 62.8 | 65.2 | 58.9 |
| psrr_100khz (at least 32 dB) | 37.1 | 44.9 | 41.3 | 41.3 | 36.3 | 42.2 |
| psrr_1mhz (stretch, at least 20 dB) | 5.0 | 11.3 | 7.4 | 8.3 | 6.5 | 9.2 |
| pm_ff_amp (at least 45 deg) | 58.4 | 48.8 | 59.4 | 56.6 | 67.7 | 48.1 |
| pm_level_shift (at least 45 deg) | 60.9 | 57.2 | 57.8 | 60.2 | 58.2 | 60.2 |
| VOUT over both ranges (0.864 to 0.936 V) | 0.8990 to 0.8999 | 0.8997 to 0.9000 | 0.8994 to 0.9001 | 0.8995 to 0.8999 | 0.8996 to 0.9002 | 0.8993 to 0.8998 |
| well shift over both ranges (0.18 to 0.22 V) | 0.1982 to 0.1991 | 0.1994 to 0.2001 | 0.1978 to 0.1991 | 0.1996 to 0.2002 | 0.1984 to 0.1997 | 0.1994 to 0.2000 |

Every binding row holds at every crossed corner, and no block stopped working. The stretch row psrr_1mhz is missed here as at the sign-off corners. The thinnest margin is ff_amp's in sleep at 10 uA, where its crossover is highest: 48.1 degrees at 379 kHz with ss transistors and bcs resistors and capacitors, and 48.8 degrees at 403 kHz at ff and 0 C, against 325 kHz at tt in the sign-off run. The first of these is kept as a row of runs/crossings.toml, pm_ff_amp_sleep_10u_ss_rc_bcs (at least 45 degrees), so that `make crossings` judges it by name.

## Error amplifier window

| figure | ss_hot | ff_cold | ff_low | ss_high | ff_rc_wcs | ss_rc_bcs |
| --- | --- | --- | --- | --- | --- | --- |
| EAOUT at 10 mA (V) | 0.399 | 0.737 | 0.594 | 0.559 | 0.794 | 0.355 |
| EAOUT at 10 uA, sleep (V) | 0.757 | 1.039 | 0.910 | 0.842 | 1.102 | 0.646 |
| gain at 10 Hz, 10 mA (dB) | 58.1 | 64.2 | 60.4 | 62.6 | 62.4 | 60.5 |
| lowest gain at the other loads (dB) | 54.0 | 61.3 | 55.4 | 59.6 | 53.3 | 57.3 |

The gain at 10 mA stays above 55 dB and the gain at every other load above 45 dB, as at the sign-off corners.
