# A proc named like a Magic command

The first macro script defined a proc `port` to look up a placed cell's pin. Magic's own `port make`, which turns a label into a LEF pin, then called that proc, and the build stopped with "wrong # args". A block script that defines a proc with the name of a Magic command replaces the command for the rest of the session without a warning.

The lookup is now called `terminal`. The macro's procs and those of layout/common.tcl avoid Magic's command names.
