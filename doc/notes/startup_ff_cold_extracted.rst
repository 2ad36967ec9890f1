Start-up over two periods at ff_cold with the extracted core
============================================================

With the extracted shaper core, the startup bench reads 2.09 tone periods in the wide range at the ff_cold crossing (ff, 1.98 V, -20 C, passives low), against a limit of 2. VBGM and the Gm gate common mode settle last (2.09 periods), after the V2 common mode (1.92). The other crossings read 1.78 to 1.95 periods and tt reads 1.86, against 1.27 at tt with the schematic core, so the extracted core has used up most of the start-up margin. The likely cause is the one in the note on the slow common mode of V2: while the clamp is closed, the coupling capacitors tie V2 to VBGM, and the second OTA's common-mode loop must charge them together with the core's wiring capacitance. At -20 C the PTAT bias is at 84% of its tt value, which slows that loop most. This is not fixed. A larger share of controlled sink current in the second OTA's common-mode loop, a stronger sink on the VBGM follower, or a third clamp period in the logic (which moves READY out by one period) would each restore the margin.
