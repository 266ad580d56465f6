* FinFET junction estimate
* Each fin's source or drain is taken as one fin pitch (27 nm) wide and 44 nm long, the
* diffusion from the gate to the next gate or diffusion break at the kit's 54 nm gate pitch.
* No diffusion is counted as shared, so the estimate errs high.
.func junction_area(fins) {fins*27n*44n}
.func junction_perimeter(fins) {2*fins*27n + 2*44n}
