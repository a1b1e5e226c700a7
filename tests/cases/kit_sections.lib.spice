* model library of three sections, for the section reader's tests

.lib inner
.param b=2
.endl inner

.lib outer
* a comment line is not a card
.param a=1
.include "models_x.spice"
.lib 'kit_sections.lib.spice' inner
.endl outer

.lib open
.param c=3
