** two cells as the sign-off joins them
.subckt terlok_bias VDD VSS IB_PD
NB1 IB_PD IB_PD VSS VSS nmos_lvt nfin=2 l=20n delvtrand={mismatch*agauss(0,vt_sigma,1)}
.ends
.subckt terlok_pd VDD VSS REF IB_PD VP
NBA1 XREP IB_PD MREP VSS nmos_lvt nfin=1 l=20n delvtrand={mismatch*agauss(0,vt_sigma,1)}
NBB1 MREP IB_PD VSS VSS nmos_lvt nfin=1 l=20n delvtrand={mismatch*agauss(0,vt_sigma,1)}
NON VP REF XREP VSS nmos_slvt nfin=96 l=20n delvtrand={mismatch*agauss(0,vt_sigma,1)}
CGS IB_PD VSS '2p*cscale' m=1
.ends
.subckt terlok_slf VDD VSS VP
NSW VP VDD VC VSS nmos_lvt nfin=4 l=20n delvtrand={mismatch*agauss(0,vt_sigma,1)}
.ends
