# Output pulled back at power-up

## Failure

In the top bench at ss with 50 pF, vout rose to about 0.6 V at 8 us, was pulled back to 0 V by the bias precharge, was held there for about 15 us and then rose, so that startup_fall_mv read 607 mV at ss and t95 was 34.7 us.

## Cause

The precharge asserted only once its detector had enough supply, at 8 us at ss. It then pulled vbp to ground and vbn up, so M_B2 turned the pass device off and M_B3 discharged vout. Both lines then settled slowly, and until they had, I_B2 exceeded I_B1 and held the pass gate at vin.

## Fix

The bias block holds vbc at ground until the lines have settled, so M_CN cannot pull the pass gate down and M_B2 keeps the pass device off. Its release is the only event that starts the output, which then rises once. start and hold are coupled to vin, so vbn is taken to vin and vbp to ground from the first volts of the ramp, and M_B3 holds vout down as soon as its gate can. t95 is now 20.1 us at ss, 19.5 us to 19.8 us at tt and 18.5 us at ff.

## Open item

The pass gate still floated while vin lay between the threshold of the pass device and that of M_B2, so vout rose and fell once before the release. doc/notes/pass-gate-hold.md gives that failure and its fix in cafvf_loop.
