v {xschem version=3.4.5 file_version=1.2}
G {}
C {xschem/npn13G2_st.sym} 800 320 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 selft=0 dtemp=4.7}
C {xschem/npn13G2_st.sym} 1200 320 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8 selft=0 dtemp=6.8}
