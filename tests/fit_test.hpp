#pragma once

#include <filesystem>
#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace fit_test {

using Cases = std::vector<std::pair<std::string, std::function<std::string()>>>;

// cases of comring_fit, whose records are written under folder/fit
Cases cases(const std::filesystem::path& program, const std::filesystem::path& folder);

}
