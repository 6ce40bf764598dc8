.subckt pamtri_bias VDDA VSSA IBIAS BSEN BDUAL BCDM

* reference stack
* stacked diodes give the cascode gate without a second branch
XREFC IBIAS IBIAS NREF VSSA sg13_hv_nmos w=2u l=8u
XREF NREF NREF VSSA VSSA sg13_hv_nmos w=2u l=16u

* cascoded sinks
* long l for matching and for output resistance against supply ripple
XSENC BSEN IBIAS NSEN VSSA sg13_hv_nmos w=2u l=8u
XSEN NSEN NREF VSSA VSSA sg13_hv_nmos w=2u l=16u
XDUALC BDUAL IBIAS NDUAL VSSA sg13_hv_nmos w=2u l=8u
XDUAL NDUAL NREF VSSA VSSA sg13_hv_nmos w=2u l=16u
XCDMC BCDM IBIAS NCDM VSSA sg13_hv_nmos w=2u l=8u
XCDM NCDM NREF VSSA VSSA sg13_hv_nmos w=2u l=16u

.ends pamtri_bias
