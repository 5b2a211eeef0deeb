.subckt timing RBLREP RBLREF ACT RD SAE DONE PCG TRIP VDD VDDA VSS

* PRECHARGE
* RBLREP falls to ground in every access, and one device restored it too late at 1.2 V for done
* to fall within the 12 ns cycle, so it has two.
xprerep0 RBLREP ACT VDDA rblpre
xprerep1 RBLREP ACT VDDA rblpre
xpreref RBLREF PCG VDDA rblpre
xpcg ACT SAE PCG VDD VSS tim_pcg
cpcg PCG VSS 15f         $ PCG across 16 columns

* REPLICA LOAD
* One amp input and the dummy sampler, as on every RBL. The dummy amp's
* other input sits on VDDA so that RBLREF keeps exactly sixteen inputs.
* Their sampling gates are held on: RBLREP only has to match an RBL up to
* the trip, and a dummy that never switches costs no read energy.
xamp RBLREP VDDA VSS SAEBREP OUTPREP OUTNREP VDD VSS senseamp
xload RBLREP VSS SAEBREP VDD VSS sampload
crblrep RBLREP VSS 2f    $ RBLREP from the array edge
crblref RBLREF VSS 12f   $ RBLREF along the 16 amps

* SENSE ENABLE AND DONE
xtrip RBLREP TRIP VDD VSS tim_trip

* The read rows close straight from TRIP. Four stages hold sae and done back while the read
* word line falls, so the amps sample as it passes about half supply and the bitlines stop soon
* after.
xdly0 TRIP trip0 VDD VSS dec_inv
xdly1 trip0 trip1 VDD VSS dec_inv
xdly2 trip1 trip2 VDD VSS dec_inv
xdly3 trip2 tripd VDD VSS dec_inv
xsae tripd RD SAE VDD VSS tim_saebuf
xdone tripd DONE VDD VSS tim_donebuf
csae SAE VSS 15f         $ SAE across 16 columns
cdone DONE VSS 5f        $ DONE to the control

.ends
