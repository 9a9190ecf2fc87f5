* Photodiode bench model: the bench drives its own floating current source from node PDN into node PDP
* (current into PDP leaves through R_s into the receiver's INP). Each anode carries the junction
* capacitance to ground and the series resistance to its pin.
.subckt pd_model PDP PDN INP INN VSS rs=50
Cjp PDP VSS 830f
Cjn PDN VSS 830f
Rsp PDP INP {rs}
Rsn PDN INN {rs}
.ends pd_model
