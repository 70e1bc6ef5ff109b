// The kit's own index

#include "characterize/kit_index.hpp"

#include "kit/error.hpp"

#include <fmt/format.h>

namespace jetrim {

namespace {

std::vector<double> numbers(const liberty::Attribute& attribute, const std::string& where) {
    std::vector<double> values;
    for (const auto& list : attribute.values)
        for (double value : liberty::number_list(list, where))
            values.push_back(value);
    return values;
}

}  // namespace

std::map<std::string, ArcIndex> kit_index(const liberty::Group& library, const std::string& cell) {
    std::map<std::string, ArcIndex> arcs;
    for (const liberty::Group* group : library.children("cell")) {
        if (group->names.empty() || group->names.front() != cell)
            continue;
        for (const liberty::Group* pin : group->children("pin"))
            for (const liberty::Group* timing : pin->children("timing")) {
                const liberty::Attribute* related = timing->find("related_pin");
                auto tables = timing->children("cell_rise");
                if (!related || related->values.empty() || tables.empty())
                    continue;
                const liberty::Attribute* index_1 = tables.front()->find("index_1");
                const liberty::Attribute* index_2 = tables.front()->find("index_2");
                if (!index_1 || !index_2)
                    throw Error(fmt::format("kit Liberty: {} pin {} has a cell_rise without its index", cell, pin->names.front()));
                std::string where = fmt::format("kit Liberty {} pin {}", cell, pin->names.front());
                ArcIndex& arc = arcs[related->values.front() + " " + pin->names.front()];
                arc.index_1 = numbers(*index_1, where);
                arc.index_2 = numbers(*index_2, where);
            }
        return arcs;
    }
    throw Error(fmt::format("kit Liberty: no cell {}", cell));
}

}  // namespace jetrim
