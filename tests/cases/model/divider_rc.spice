* divider of known values for the model bench: 500k over 400k, 200 fF across the top
.subckt divider VOUT FB VSS
rtop VOUT FB 500k
rbottom FB VSS 400k
cff VOUT FB 200f
cfb FB VSS 50f
.ends divider
