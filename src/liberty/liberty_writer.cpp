// Liberty writer

#include "liberty/liberty_writer.h"

#include <algorithm>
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

// delay and energy templates of one slew and load grid
void write_delay_templates(std::ostream& out, const std::string& suffix, const std::vector<double>& slews,
                           const std::vector<double>& loads) {
    out << "    lu_table_template (\"delay_" << suffix << "\") {\n";
    out << "        variable_1 : \"input_net_transition\";\n";
    out << "        variable_2 : \"total_output_net_capacitance\";\n";
    out << "        index_1 (\"" << index_text(slews) << "\");\n";
    out << "        index_2 (\"" << index_text(loads) << "\");\n";
    out << "    }\n";
    out << "    power_lut_template (\"energy_" << suffix << "\") {\n";
    out << "        variable_1 : \"input_transition_time\";\n";
    out << "        variable_2 : \"total_output_net_capacitance\";\n";
    out << "        index_1 (\"" << index_text(slews) << "\");\n";
    out << "        index_2 (\"" << index_text(loads) << "\");\n";
    out << "    }\n";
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

void write_index_table(std::ostream& out, const std::string& name, const std::string& template_name,
                       const Table& table, const std::string& indent) {
    out << indent << name << " (\"" << template_name << "\") {\n";
    out << indent << "    index_1 (\"" << index_text(table.index_1) << "\");\n";
    out << indent << "    values (\"" << index_text(table.values.at(0)) << "\");\n";
    out << indent << "}\n";
}

// a width table has one value a point of index_1
Table as_row(const Table& table) {
    Table row = table;
    row.values.assign(1, {});
    for (const auto& values : table.values) row.values[0].push_back(values.at(0));
    return row;
}

// an output pin's opening lines, up to its load limit
void write_output_head(std::ostream& out, const OutputFunction& output) {
    out << "        pin (\"" << output.pin << "\") {\n";
    out << "            direction : \"output\";\n";
    out << "            function : \"" << output.function.text() << "\";\n";
    out << "            related_power_pin : \"VPWR\";\n";
    out << "            related_ground_pin : \"VGND\";\n";
}

void write_input_head(std::ostream& out, const CellModel& model, const std::string& input, bool clock) {
    const auto& capacitance = model.capacitance.at(input);
    out << "        pin (\"" << input << "\") {\n";
    out << "            direction : \"input\";\n";
    if (clock) out << "            clock : \"true\";\n";
    out << "            related_power_pin : \"VPWR\";\n";
    out << "            related_ground_pin : \"VGND\";\n";
    out << "            capacitance : " << number((capacitance.rise_pf + capacitance.fall_pf) / 2) << ";\n";
    out << "            rise_capacitance : " << number(capacitance.rise_pf) << ";\n";
    out << "            fall_capacitance : " << number(capacitance.fall_pf) << ";\n";
    out << "            max_transition : " << number(model.slews_ns.back()) << ";\n";
}

void write_pg_pins(std::ostream& out) {
    out << "        pg_pin (\"VPWR\") {\n            pg_type : \"primary_power\";\n"
           "            voltage_name : \"VPWR\";\n        }\n";
    out << "        pg_pin (\"VGND\") {\n            pg_type : \"primary_ground\";\n"
           "            voltage_name : \"VGND\";\n        }\n";
    out << "        pg_pin (\"VPB\") {\n            pg_type : \"nwell\";\n"
           "            physical_connection : \"device_layer\";\n            voltage_name : \"VPB\";\n        }\n";
    out << "        pg_pin (\"VNB\") {\n            pg_type : \"pwell\";\n"
           "            physical_connection : \"device_layer\";\n            voltage_name : \"VNB\";\n        }\n";
}

// a flip-flop: ff group, inputs with their constraints, outputs with their arcs
void write_flip_flop(std::ostream& out, const CellModel& model) {
    const CellSpec& cell = model.cell;
    const auto& ff = cell.flip_flop;
    std::string drive = cell.drive;
    std::string size = std::to_string(model.slews_ns.size()) + "x" + std::to_string(model.loads_pf.size());
    const std::string indent = "                ";

    out << "        ff (\"" << ff.state << "\", \"" << ff.state_inverse << "\") {\n";
    out << "            clocked_on : \"" << ff.clock << "\";\n";
    out << "            next_state : \"" << ff.data << "\";\n";
    out << "            clear : \"!" << ff.clear << "\";\n";
    out << "            preset : \"!" << ff.preset << "\";\n";
    out << "            clear_preset_var1 : \"" << ff.clear_preset_var1 << "\";\n";
    out << "            clear_preset_var2 : \"" << ff.clear_preset_var2 << "\";\n";
    out << "        }\n";
    write_pg_pins(out);

    // inputs, alphabetical, with the constraints that they carry
    std::vector<std::string> inputs = cell.inputs;
    std::sort(inputs.begin(), inputs.end());
    for (const auto& input : inputs) {
        write_input_head(out, model, input, input == ff.clock);
        auto own = model.pin_energy.find(input);
        if (own != model.pin_energy.end()) {
            bool async = input == ff.clear || input == ff.preset;
            std::string template_name = std::string(async ? "energy_async_" : "energy_input_") +
                                        std::to_string(own->second.rise_power.index_1.size());
            out << "            internal_power () {\n";
            write_index_table(out, "rise_power", template_name, own->second.rise_power, indent);
            write_index_table(out, "fall_power", template_name, own->second.fall_power, indent);
            out << "            }\n";
        }
        for (const auto& constraint : model.constraints) {
            if (constraint.pin != input) continue;
            bool width = constraint.timing_type == "min_pulse_width";
            const Table& table = constraint.rise ? constraint.rise_constraint : constraint.fall_constraint;
            std::string template_name = width ? "width_" + std::to_string(table.index_1.size())
                                              : "constraint_" + std::to_string(table.index_1.size()) + "x" +
                                                    std::to_string(table.index_2.size());
            out << "            timing () {\n";
            out << "                related_pin : \"" << constraint.related << "\";\n";
            out << "                timing_type : \"" << constraint.timing_type << "\";\n";
            if (width) {
                if (constraint.rise) write_index_table(out, "rise_constraint", template_name, as_row(constraint.rise_constraint), indent);
                if (constraint.fall) write_index_table(out, "fall_constraint", template_name, as_row(constraint.fall_constraint), indent);
            } else {
                if (constraint.rise) write_table(out, "rise_constraint", template_name, constraint.rise_constraint, indent);
                if (constraint.fall) write_table(out, "fall_constraint", template_name, constraint.fall_constraint, indent);
            }
            out << "            }\n";
        }
        out << "        }\n";
    }

    // outputs
    for (const auto& output : cell.outputs) {
        write_output_head(out, output);
        out << "            max_capacitance : " << number(model.loads_pf.back()) << ";\n";
        for (const auto& arc : model.sequential_arcs) {
            if (arc.output != output.pin) continue;
            std::string delay_template = "delay_" + drive + "_" +
                                         (arc.reduced ? std::to_string(arc.cell_rise.index_1.size()) + "x" +
                                                            std::to_string(arc.cell_rise.index_2.size())
                                                      : size);
            out << "            timing () {\n";
            out << "                related_pin : \"" << arc.related << "\";\n";
            out << "                timing_sense : \"" << arc.timing_sense << "\";\n";
            out << "                timing_type : \"" << arc.timing_type << "\";\n";
            if (arc.rise) {
                write_table(out, "cell_rise", delay_template, arc.cell_rise, indent);
                write_table(out, "rise_transition", delay_template, arc.rise_transition, indent);
            }
            if (arc.fall) {
                write_table(out, "cell_fall", delay_template, arc.cell_fall, indent);
                write_table(out, "fall_transition", delay_template, arc.fall_transition, indent);
            }
            out << "            }\n";
        }
        for (const auto& arc : model.sequential_arcs) {
            if (arc.output != output.pin) continue;
            std::string energy_template = "energy_" + drive + "_" +
                                          (arc.reduced ? std::to_string(arc.rise_power.index_1.size()) + "x" +
                                                             std::to_string(arc.rise_power.index_2.size())
                                                       : size);
            out << "            internal_power () {\n";
            out << "                related_pin : \"" << arc.related << "\";\n";
            if (arc.rise) write_table(out, "rise_power", energy_template, arc.rise_power, indent);
            if (arc.fall) write_table(out, "fall_power", energy_template, arc.fall_power, indent);
            out << "            }\n";
        }
        out << "        }\n";
    }
}

void write_header(std::ostream& out, const CellModel& model, const IndexTables& tables) {
    const Corner& corner = model.corner;
    out << "library (\"folsa_" << corner.name << "\") {\n";
    out << "    /* internal_power: an input pin carries the energy of its edges that leave the outputs alone,\n"
           "       each from the state that takes the most. An edge that switches outputs carries the rest of\n"
           "       its energy on their arcs, an equal share on each output that it switches. */\n";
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
    out << "/* " << cell.name << " at " << model.corner.name << ", " << source_comment;
    for (const auto& note : model.notes) out << "; " << note;
    out << " */\n";
    write_header(out, model, tables);

    // templates of every drive, so that every file of a corner has one header
    std::string size = std::to_string(tables.slews_ns.size()) + "x";
    for (const auto& [drive, loads] : tables.loads_pf)
        write_delay_templates(out, drive + "_" + size + std::to_string(loads.size()), tables.slews_ns, loads);
    std::string reduced = std::to_string(tables.async_slews_ns.size()) + "x";
    for (const auto& [drive, loads] : tables.async_loads_pf)
        write_delay_templates(out, drive + "_" + reduced + std::to_string(loads.size()), tables.async_slews_ns, loads);
    auto write_input_energy = [&](const std::string& name, const std::vector<double>& slews) {
        out << "    power_lut_template (\"" << name << std::to_string(slews.size()) << "\") {\n";
        out << "        variable_1 : \"input_transition_time\";\n";
        out << "        index_1 (\"" << index_text(slews) << "\");\n";
        out << "    }\n";
    };
    write_input_energy("energy_input_", tables.slews_ns);
    if (!tables.async_slews_ns.empty()) write_input_energy("energy_async_", tables.async_slews_ns);
    if (!tables.constraint_slews_ns.empty()) {
        std::string count = std::to_string(tables.constraint_slews_ns.size());
        out << "    lu_table_template (\"constraint_" << count << "x" << count << "\") {\n";
        out << "        variable_1 : \"constrained_pin_transition\";\n";
        out << "        variable_2 : \"related_pin_transition\";\n";
        out << "        index_1 (\"" << index_text(tables.constraint_slews_ns) << "\");\n";
        out << "        index_2 (\"" << index_text(tables.constraint_slews_ns) << "\");\n";
        out << "    }\n";
        out << "    lu_table_template (\"width_" << count << "\") {\n";
        out << "        variable_1 : \"related_pin_transition\";\n";
        out << "        index_1 (\"" << index_text(tables.constraint_slews_ns) << "\");\n";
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

    if (cell.sequential) {
        write_flip_flop(out, model);
        out << "    }\n";
        out << "}\n";
        return out.str();
    }

    // supply pins
    write_pg_pins(out);

    // inputs
    for (const auto& input : cell.inputs) {
        write_input_head(out, model, input, false);
        out << "        }\n";
    }

    // outputs with their arcs
    for (const auto& output : cell.outputs) {
        write_output_head(out, output);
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
