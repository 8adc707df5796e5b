* ----------------------------------------------------------------------------
* no_subckt.cdl  File with comments only
* ----------------------------------------------------------------------------
* Refusal: no .SUBCKT in the file
