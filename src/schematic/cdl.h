// CDL schematic reader
#pragma once

#include <string>
#include <vector>

namespace folsa {

struct Device {
    std::string name;  // as written, such as MN1
    std::string drain, gate, source, body;
    std::string model;
    long long width_nm = 0;
    long long length_nm = 0;
    int line = 0;
    bool is_nfet() const;
    bool is_pfet() const;
};

struct Schematic {
    std::string path;
    std::string cell;
    std::vector<std::string> ports;
    std::vector<Device> devices;

    const Device* find(const std::string& name) const;
};

// reads the .subckt named cell; device sizes are checked against the models
Schematic read_cdl(const std::string& path, const std::string& cell);

// refuses a size that the kit has no model for
void check_device_model(const Device& device, const std::string& path, long long fet_width_nm,
                        long long fet_width_sc_nm, long long poly_width_nm);

}  // namespace folsa
