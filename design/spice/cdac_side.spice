* C-DAC side with its drivers
.subckt cdac_side top cmd_hi9 cmd_hi8 cmd_hi7 cmd_hi6 cmd_hi5 cmd_hi4 cmd_hi3 cmd_hi2 cmd_hi1 cmd_lo9 cmd_lo8 cmd_lo7 cmd_lo6 cmd_lo5 cmd_lo4 cmd_lo3 cmd_lo2 cmd_lo1 vddb vssb vref vss

* capacitor array
xarray top hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 cdac

* top-plate route over the array, wire estimate
cwire top vss 5f

* hi half drivers, L-inverter widths in proportion to the half
* 256 c0 (1.95 pF), sets the tau of every bit: about 60 ohm down and 50 ohm up at tt, the PMOS wider because the rising step returns through the other drivers
xdrv_hi9 cmd_hi9 hi9 vddb vssb vref vss dac_driver wn=10u wp=52u wsn=1u wsp=2u
* 128 c0, half of bit 9
xdrv_hi8 cmd_hi8 hi8 vddb vssb vref vss dac_driver wn=5u wp=26u wsn=0.5u wsp=1u
* 64 c0, a quarter of bit 9
xdrv_hi7 cmd_hi7 hi7 vddb vssb vref vss dac_driver wn=2.5u wp=13u wsn=0.25u wsp=0.5u
* 32 c0, S-inverter at its minimum from here on
xdrv_hi6 cmd_hi6 hi6 vddb vssb vref vss dac_driver wn=1.25u wp=6.4u wsn=0.15u wsp=0.3u
* 16 c0, NMOS above its share of 0.63u so that a half resting at ground holds within 0.2 V when the top plate falls at the DAC reset
xdrv_hi5 cmd_hi5 hi5 vddb vssb vref vss dac_driver wn=1u wp=3.2u wsn=0.15u wsp=0.3u
* 8 c0, scaled
xdrv_hi4 cmd_hi4 hi4 vddb vssb vref vss dac_driver wn=0.32u wp=1.6u wsn=0.15u wsp=0.3u
* 4 c0, NMOS at its minimum width, so slightly faster
xdrv_hi3 cmd_hi3 hi3 vddb vssb vref vss dac_driver wn=0.16u wp=0.8u wsn=0.15u wsp=0.3u
* 2 c0, minimum NMOS
xdrv_hi2 cmd_hi2 hi2 vddb vssb vref vss dac_driver wn=0.15u wp=0.4u wsn=0.15u wsp=0.3u
* 1 c0, minimum devices, still faster than bit 9
xdrv_hi1 cmd_hi1 hi1 vddb vssb vref vss dac_driver wn=0.15u wp=0.24u wsn=0.15u wsp=0.3u

* lo half drivers, L-inverter widths in proportion to the half
* 256 c0 (1.95 pF), sets the tau of every bit: about 60 ohm down and 50 ohm up at tt, the PMOS wider because the rising step returns through the other drivers
xdrv_lo9 cmd_lo9 lo9 vddb vssb vref vss dac_driver wn=10u wp=52u wsn=1u wsp=2u
* 128 c0, half of bit 9
xdrv_lo8 cmd_lo8 lo8 vddb vssb vref vss dac_driver wn=5u wp=26u wsn=0.5u wsp=1u
* 64 c0, a quarter of bit 9
xdrv_lo7 cmd_lo7 lo7 vddb vssb vref vss dac_driver wn=2.5u wp=13u wsn=0.25u wsp=0.5u
* 32 c0, S-inverter at its minimum from here on
xdrv_lo6 cmd_lo6 lo6 vddb vssb vref vss dac_driver wn=1.25u wp=6.4u wsn=0.15u wsp=0.3u
* 16 c0, NMOS above its share of 0.63u so that a half resting at ground holds within 0.2 V when the top plate falls at the DAC reset
xdrv_lo5 cmd_lo5 lo5 vddb vssb vref vss dac_driver wn=1u wp=3.2u wsn=0.15u wsp=0.3u
* 8 c0, scaled
xdrv_lo4 cmd_lo4 lo4 vddb vssb vref vss dac_driver wn=0.32u wp=1.6u wsn=0.15u wsp=0.3u
* 4 c0, NMOS at its minimum width, so slightly faster
xdrv_lo3 cmd_lo3 lo3 vddb vssb vref vss dac_driver wn=0.16u wp=0.8u wsn=0.15u wsp=0.3u
* 2 c0, minimum NMOS
xdrv_lo2 cmd_lo2 lo2 vddb vssb vref vss dac_driver wn=0.15u wp=0.4u wsn=0.15u wsp=0.3u
* 1 c0, minimum devices, still faster than bit 9
xdrv_lo1 cmd_lo1 lo1 vddb vssb vref vss dac_driver wn=0.15u wp=0.24u wsn=0.15u wsp=0.3u

.ends cdac_side
