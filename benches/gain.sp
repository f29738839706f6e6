* pudrx gain bench: conversion gain, V_CM and R_sw
* -----------------------------------------------------------------------------
* gain.sp  conversion gain at f_lo, tone aligned with phase 0
* -----------------------------------------------------------------------------
.include dut.inc
.include stimulus.inc
.include trim_search.inc

* measurement, shared with the model bench
.include gain.inc
.end
