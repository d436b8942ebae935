# Size notes beside devices

A note written as `* text` after a device on the same line stops ngspice with "unknown parameter (*)", because ngspice only takes `*` at the start of a line. Size notes beside devices use `$ text`, and each group of wire loads sits under a full-line `* wire estimate` comment.
