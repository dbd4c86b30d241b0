library ("small__tt_025C_1v95") {
    leakage_power_unit : "1pW";
    nom_temperature : 25.0000000000;
    nom_voltage : 1.9500000000;
    cell ("small__dfrtn_1") {
        area : 25.0;
        leakage_power () {
            value : 1.0000000000;
            when : "RESET_B&Q";
        }
        leakage_power () {
            value : 3.0000000000;
            when : "!RESET_B&!Q";
        }
        cell_leakage_power : 2.0000000000;
        pin ("Q") {
            direction : "output";
        }
    }
    cell ("small__inv_1") {
        area : 3.75;
        leakage_power () {
            value : 0.7500000000;
            when : "!A";
        }
        leakage_power () {
            value : 0.2500000000;
            when : "A";
        }
        cell_leakage_power : 0.5000000000;
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("small__decap_4") {
        area : 5.0;
        cell_leakage_power : 0.1000000000;
    }
}
