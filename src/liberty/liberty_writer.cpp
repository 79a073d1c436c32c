// Liberty writer

#include "liberty/liberty_writer.h"

#include <cstdio>
#include <sstream>

namespace folsa {

namespace {

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.5g", value);
    return text;
}

std::string index_text(const std::vector<double>& values) {
    std::string text;
    for (size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + number(values[i]);
    return text;
}

void write_table(std::ostream& out, const std::string& name, const std::string& template_name, const Table& table,
                 const std::string& indent) {
    out << indent << name << " (\"" << template_name << "\") {\n";
    out << indent << "    values (";
    for (size_t row = 0; row < table.values.size(); ++row) {
        if (row) out << ", \\\n" << indent << "            ";
        out << "\"" << index_text(table.values[row]) << "\"";
    }
    out << ");\n";
    out << indent << "}\n";
}

void write_header(std::ostream& out, const CellModel& model, const IndexTables& tables) {
    const Corner& corner = model.corner;
    out << "library (\"folsa_" << corner.name << "\") {\n";
    out << "    technology (\"cmos\");\n";
    out << "    delay_model : \"table_lookup\";\n";
    out << "    time_unit : \"1ns\";\n";
    out << "    voltage_unit : \"1V\";\n";
    out << "    current_unit : \"1mA\";\n";
    out << "    pulling_resistance_unit : \"1kohm\";\n";
    out << "    leakage_power_unit : \"1nW\";\n";
    out << "    capacitive_load_unit (1, \"pf\");\n";
    for (const char* edge : {"rise", "fall"}) {
        out << "    input_threshold_pct_" << edge << " : 50;\n";
        out << "    output_threshold_pct_" << edge << " : 50;\n";
        out << "    slew_lower_threshold_pct_" << edge << " : 20;\n";
        out << "    slew_upper_threshold_pct_" << edge << " : 80;\n";
    }
    out << "    slew_derate_from_library : 1;\n";
    out << "    default_max_transition : " << number(tables.slews_ns.back()) << ";\n";
    out << "    nom_process : 1;\n";
    out << "    nom_voltage : " << number(corner.vdd) << ";\n";
    out << "    nom_temperature : " << number(corner.temperature) << ";\n";
    out << "    operating_conditions (\"" << corner.name << "\") {\n";
    out << "        process : 1;\n";
    out << "        voltage : " << number(corner.vdd) << ";\n";
    out << "        temperature : " << number(corner.temperature) << ";\n";
    out << "    }\n";
    out << "    default_operating_conditions : \"" << corner.name << "\";\n";
    out << "    voltage_map (\"VPWR\", " << number(corner.vdd) << ");\n";
    out << "    voltage_map (\"VGND\", 0);\n";
    out << "    voltage_map (\"VPB\", " << number(corner.vdd) << ");\n";
    out << "    voltage_map (\"VNB\", 0);\n";
}

}  // namespace

std::string liberty_text(const CellModel& model, const IndexTables& tables, const std::string& source_comment) {
    const CellSpec& cell = model.cell;
    std::ostringstream out;
    out << "/* " << cell.name << " at " << model.corner.name << ", " << source_comment << " */\n";
    write_header(out, model, tables);

    // templates of every drive, so that every file of a corner has one header
    std::string size = std::to_string(tables.slews_ns.size()) + "x";
    for (const auto& [drive, loads] : tables.loads_pf) {
        std::string suffix = drive + "_" + size + std::to_string(loads.size());
        out << "    lu_table_template (\"delay_" << suffix << "\") {\n";
        out << "        variable_1 : \"input_net_transition\";\n";
        out << "        variable_2 : \"total_output_net_capacitance\";\n";
        out << "        index_1 (\"" << index_text(tables.slews_ns) << "\");\n";
        out << "        index_2 (\"" << index_text(loads) << "\");\n";
        out << "    }\n";
        out << "    power_lut_template (\"energy_" << suffix << "\") {\n";
        out << "        variable_1 : \"input_transition_time\";\n";
        out << "        variable_2 : \"total_output_net_capacitance\";\n";
        out << "        index_1 (\"" << index_text(tables.slews_ns) << "\");\n";
        out << "        index_2 (\"" << index_text(loads) << "\");\n";
        out << "    }\n";
    }
    std::string suffix = cell.drive + "_" + size + std::to_string(model.loads_pf.size());
    std::string delay_template = "delay_" + suffix;
    std::string energy_template = "energy_" + suffix;

    out << "    cell (\"" << cell.name << "\") {\n";
    out << "        area : " << number(cell.area_um2) << ";\n";

    // leakage per state
    if (!model.leakage.empty()) {
        out << "        cell_leakage_power : " << number(model.cell_leakage_nw) << ";\n";
        for (const auto& leakage : model.leakage) {
            out << "        leakage_power () {\n";
            if (!leakage.when.empty()) out << "            when : \"" << leakage.when << "\";\n";
            out << "            value : " << number(leakage.power_nw) << ";\n";
            out << "        }\n";
        }
    }

    // supply pins
    out << "        pg_pin (\"VPWR\") {\n            pg_type : \"primary_power\";\n"
           "            voltage_name : \"VPWR\";\n        }\n";
    out << "        pg_pin (\"VGND\") {\n            pg_type : \"primary_ground\";\n"
           "            voltage_name : \"VGND\";\n        }\n";
    out << "        pg_pin (\"VPB\") {\n            pg_type : \"nwell\";\n"
           "            physical_connection : \"device_layer\";\n            voltage_name : \"VPB\";\n        }\n";
    out << "        pg_pin (\"VNB\") {\n            pg_type : \"pwell\";\n"
           "            physical_connection : \"device_layer\";\n            voltage_name : \"VNB\";\n        }\n";

    // inputs
    for (const auto& input : cell.inputs) {
        const auto& capacitance = model.capacitance.at(input);
        out << "        pin (\"" << input << "\") {\n";
        out << "            direction : \"input\";\n";
        out << "            related_power_pin : \"VPWR\";\n";
        out << "            related_ground_pin : \"VGND\";\n";
        out << "            capacitance : " << number((capacitance.rise_pf + capacitance.fall_pf) / 2) << ";\n";
        out << "            rise_capacitance : " << number(capacitance.rise_pf) << ";\n";
        out << "            fall_capacitance : " << number(capacitance.fall_pf) << ";\n";
        out << "            max_transition : " << number(model.slews_ns.back()) << ";\n";
        out << "        }\n";
    }

    // outputs with their arcs
    for (const auto& output : cell.outputs) {
        out << "        pin (\"" << output.pin << "\") {\n";
        out << "            direction : \"output\";\n";
        out << "            function : \"" << output.function.text() << "\";\n";
        out << "            related_power_pin : \"VPWR\";\n";
        out << "            related_ground_pin : \"VGND\";\n";
        bool driven = false;
        for (const auto& arc_model : model.arcs) driven = driven || arc_model.arc.output == output.pin;
        if (driven) out << "            max_capacitance : " << number(model.loads_pf.back()) << ";\n";
        for (const auto& arc_model : model.arcs) {
            if (arc_model.arc.output != output.pin) continue;
            out << "            timing () {\n";
            out << "                related_pin : \"" << arc_model.arc.input << "\";\n";
            out << "                timing_sense : \"" << (arc_model.arc.positive ? "positive_unate" : "negative_unate")
                << "\";\n";
            out << "                timing_type : \"combinational\";\n";
            write_table(out, "cell_rise", delay_template, arc_model.cell_rise, "                ");
            write_table(out, "rise_transition", delay_template, arc_model.rise_transition, "                ");
            write_table(out, "cell_fall", delay_template, arc_model.cell_fall, "                ");
            write_table(out, "fall_transition", delay_template, arc_model.fall_transition, "                ");
            out << "            }\n";
        }
        for (const auto& arc_model : model.arcs) {
            if (arc_model.arc.output != output.pin) continue;
            out << "            internal_power () {\n";
            out << "                related_pin : \"" << arc_model.arc.input << "\";\n";
            write_table(out, "rise_power", energy_template, arc_model.rise_power, "                ");
            write_table(out, "fall_power", energy_template, arc_model.fall_power, "                ");
            out << "            }\n";
        }
        out << "        }\n";
    }
    out << "    }\n";
    out << "}\n";
    return out.str();
}

}  // namespace folsa
