* VITSA channel with the fitted OTA model in place of the OTA, its common-mode loop and bias
* The deck includes the model card vitsa_ota_fit that the model bench writes into its run folder.
.subckt vitsa_model vdd vss inp inn vocm outp outn gsel

xfbnet vdd vss gsel inp inn xp xn outp outn vitsa_fbnet
nota xp xn outp outn vocm vss vitsa_ota_fit

* The bias and common-mode nets of the wire estimate are not in the model, so they are grounded.
xwires outp outn xp xn vss vss vss vss gsel vss vitsa_wires

.ends vitsa_model
