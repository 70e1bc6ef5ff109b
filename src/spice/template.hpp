// Deck templates
#pragma once

#include <map>
#include <string>

namespace jetrim {

// Replace every @name@ of a template. A placeholder with no value and a value
// with no placeholder are both errors, so a renamed field cannot pass silently.
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& template_name);

// Read decks/NAME from the project and fill it.
std::string render_deck(const std::string& name, const std::map<std::string, std::string>& values);

// The project folder that holds decks/ (the working directory, or JETRIM_HOME).
std::string project_folder();

}  // namespace jetrim
