library ("garbled") {
    time_unit : "1ns";
    cell ("half") {
        area : 1;
        pin ("A") {
            direction : input;
            capacitance 0.002;
