* LVS schematic of the drawn front end with its children
.include ../ip/pecwin_buffer.spice
.include ../ip/pecwin_section.spice
.include ../ip/pecwin_frontend.spice
