#pragma once
#include <string>

namespace crossrun::liberty {

double lef_cell_area(const std::string& lef_path, const std::string& cell);

}  // namespace crossrun::liberty
