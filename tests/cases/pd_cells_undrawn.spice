** the detector with a device that carries no draw
.subckt terlok_pd VDD VSS REF IB_PD VP
NBA1 XREP IB_PD MREP VSS nmos_lvt nfin=1 l=20n delvtrand={mismatch*agauss(0,vt_sigma,1)}
NON VP REF XREP VSS nmos_slvt nfin=96 l=20n
.ends
