* the drawn macro for lvs: the five leaf cells and the top level that wires them
.include farvis_core.spice
.include farvis_mirror.spice
.include farvis_tapsel.spice
.include farvis_startup.spice
.include farvis_buffer.spice
.include farvis.spice
