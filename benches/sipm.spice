* SiPM bench model

* Standard equivalent circuit of a 3x3 mm, 3600-cell SiPM, per cell:
* Cd 80 fF, Cq 10 fF, Rq 300 kOhm, Cm 1 fF, VOV 0.88 V.
* The fired branch lumps nf cells, the quiet branch the other n - nf.
* Because every cell is alike, an avalanche of k cells is the same current
* pulse across the fired branch whatever its size, so one branch serves a
* train of pulses of different sizes (nf must be at least the largest).
.subckt sipm_cells anode cathode cell nf=1 n=3600
.param cd=80f cq=10f rq=300k cm=1f

* fired branch
cdf cathode cell 'nf * cd'
rqf cell anode 'rq / nf'
cqf cell anode 'nf * cq'

* quiet branch
cdq cathode quiet '(n - nf) * cd'
rqq quiet anode 'rq / (n - nf)'
cqq quiet anode '(n - nf) * cq'

* metal grid
cgrid cathode anode 'n * cm'
.ends sipm_cells

* One avalanche of amp * nf cells at t0. The pulse carries (Cd + Cq) VOV =
* 79.2 fC a cell, rising in 50 ps and falling in 200 ps, which stands for
* the discharge through Rd (1 kOhm) with Rd (Cd + Cq) = 90 ps. Give amp = 0
* for a dark sensor.
.subckt sipm anode cathode nf=1 n=3600 t0=10n amp=1
.param qcell='90f * 0.88'
.param ipeak='2 * qcell / 250p'
xcells anode cathode cell sipm_cells nf='nf' n='n'
iavalanche cathode cell pwl(0 0 't0' 0 't0 + 50p' 'amp * nf * ipeak' 't0 + 250p' 0)
.ends sipm

* One scintillation event of nf cells at t0: the cells' charge (Cd + Cq) VOV
* spread with a rise of trise and a decay of tdecay, as from LYSO. The EXP
* source gives i(t) = I (exp(-t / tdecay) - exp(-t / trise)), whose area
* I (tdecay - trise) is the charge of nf cells.
.subckt sipm_scintillation anode cathode nf=1 n=3600 t0=10n trise=0.5n tdecay=40n
.param qcell='90f * 0.88'
xcells anode cathode cell sipm_cells nf='nf' n='n'
iavalanche cathode cell exp(0 'nf * qcell / (tdecay - trise)' 't0' 'trise' 't0' 'tdecay')
.ends sipm_scintillation
