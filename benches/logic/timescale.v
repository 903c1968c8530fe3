// Time unit of cmp_ctrl when ngspice co-simulates it.
`timescale 1ns / 1ps
